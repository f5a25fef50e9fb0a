rs_rowdec with word-line and column-bus loads, setup 1.0 ns and hold 0.3 ns
.param vdd=1.2

VDD VDD 0 {vdd}

* decoder
XDUT CLK CE WE A0 A1 A2 A3 ACC_EN SLP_BL
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ PCHB SLP WEN REN LE LEB VDD 0 rs_rowdec

* clock, 100 MHz, first rise at 10 ns
VCLK SCLK 0 PULSE(0 {vdd} 9.925n 150p 150p 4.85n 10n)
XRCLK SCLK CLK 0 rppd w=0.5u l=1u

* inputs through 0.5 kOhm
XRA0 SA0 A0 0 rppd w=0.5u l=1u
XRA1 SA1 A1 0 rppd w=0.5u l=1u
XRA2 SA2 A2 0 rppd w=0.5u l=1u
XRA3 SA3 A3 0 rppd w=0.5u l=1u
XRCE SCE CE 0 rppd w=0.5u l=1u
XRWE SWE WE 0 rppd w=0.5u l=1u
XRAC SACC_EN ACC_EN 0 rppd w=0.5u l=1u
XRSL SSLP_BL SLP_BL 0 rppd w=0.5u l=1u

* stimulus: each input takes its value 1.0 ns before a rising edge, and in odd cycles
* it moves to the complement of the address and of WE, ACC_EN and SLP_BL 0.3 ns after it
* (typed out by benches/blocks/rowdec_stimulus.py)
.include rowdec.stim
.csparam tstop_s={tstop}

* word-line loads: 32 write-access gates of 0.3 um, or 16 read gates of 0.5 um, and 64 um of wire
XLW0 0 WWL0 0 0 sg13_lv_nmos w=9.6u l=0.13u as=3.26p ad=3.26p ps=20u pd=20u
XCW0 WWL0 0 cparasitic c=13f
XLW1 0 WWL1 0 0 sg13_lv_nmos w=9.6u l=0.13u as=3.26p ad=3.26p ps=20u pd=20u
XCW1 WWL1 0 cparasitic c=13f
XLW2 0 WWL2 0 0 sg13_lv_nmos w=9.6u l=0.13u as=3.26p ad=3.26p ps=20u pd=20u
XCW2 WWL2 0 cparasitic c=13f
XLW3 0 WWL3 0 0 sg13_lv_nmos w=9.6u l=0.13u as=3.26p ad=3.26p ps=20u pd=20u
XCW3 WWL3 0 cparasitic c=13f
XLW4 0 WWL4 0 0 sg13_lv_nmos w=9.6u l=0.13u as=3.26p ad=3.26p ps=20u pd=20u
XCW4 WWL4 0 cparasitic c=13f
XLW5 0 WWL5 0 0 sg13_lv_nmos w=9.6u l=0.13u as=3.26p ad=3.26p ps=20u pd=20u
XCW5 WWL5 0 cparasitic c=13f
XLW6 0 WWL6 0 0 sg13_lv_nmos w=9.6u l=0.13u as=3.26p ad=3.26p ps=20u pd=20u
XCW6 WWL6 0 cparasitic c=13f
XLW7 0 WWL7 0 0 sg13_lv_nmos w=9.6u l=0.13u as=3.26p ad=3.26p ps=20u pd=20u
XCW7 WWL7 0 cparasitic c=13f
XLW8 0 WWL8 0 0 sg13_lv_nmos w=9.6u l=0.13u as=3.26p ad=3.26p ps=20u pd=20u
XCW8 WWL8 0 cparasitic c=13f
XLW9 0 WWL9 0 0 sg13_lv_nmos w=9.6u l=0.13u as=3.26p ad=3.26p ps=20u pd=20u
XCW9 WWL9 0 cparasitic c=13f
XLW10 0 WWL10 0 0 sg13_lv_nmos w=9.6u l=0.13u as=3.26p ad=3.26p ps=20u pd=20u
XCW10 WWL10 0 cparasitic c=13f
XLW11 0 WWL11 0 0 sg13_lv_nmos w=9.6u l=0.13u as=3.26p ad=3.26p ps=20u pd=20u
XCW11 WWL11 0 cparasitic c=13f
XLW12 0 WWL12 0 0 sg13_lv_nmos w=9.6u l=0.13u as=3.26p ad=3.26p ps=20u pd=20u
XCW12 WWL12 0 cparasitic c=13f
XLW13 0 WWL13 0 0 sg13_lv_nmos w=9.6u l=0.13u as=3.26p ad=3.26p ps=20u pd=20u
XCW13 WWL13 0 cparasitic c=13f
XLW14 0 WWL14 0 0 sg13_lv_nmos w=9.6u l=0.13u as=3.26p ad=3.26p ps=20u pd=20u
XCW14 WWL14 0 cparasitic c=13f
XLW15 0 WWL15 0 0 sg13_lv_nmos w=9.6u l=0.13u as=3.26p ad=3.26p ps=20u pd=20u
XCW15 WWL15 0 cparasitic c=13f
XLR0 0 RWL0 0 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCR0 RWL0 0 cparasitic c=13f
XLR1 0 RWL1 0 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCR1 RWL1 0 cparasitic c=13f
XLR2 0 RWL2 0 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCR2 RWL2 0 cparasitic c=13f
XLR3 0 RWL3 0 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCR3 RWL3 0 cparasitic c=13f
XLR4 0 RWL4 0 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCR4 RWL4 0 cparasitic c=13f
XLR5 0 RWL5 0 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCR5 RWL5 0 cparasitic c=13f
XLR6 0 RWL6 0 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCR6 RWL6 0 cparasitic c=13f
XLR7 0 RWL7 0 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCR7 RWL7 0 cparasitic c=13f
XLR8 0 RWL8 0 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCR8 RWL8 0 cparasitic c=13f
XLR9 0 RWL9 0 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCR9 RWL9 0 cparasitic c=13f
XLR10 0 RWL10 0 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCR10 RWL10 0 cparasitic c=13f
XLR11 0 RWL11 0 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCR11 RWL11 0 cparasitic c=13f
XLR12 0 RWL12 0 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCR12 RWL12 0 cparasitic c=13f
XLR13 0 RWL13 0 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCR13 RWL13 0 cparasitic c=13f
XLR14 0 RWL14 0 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCR14 RWL14 0 cparasitic c=13f
XLR15 0 RWL15 0 0 sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.7u pd=16.7u
XCR15 RWL15 0 cparasitic c=13f

* column bus loads: 16 columns of about 3 um of gate, and 70 um of wire
XLPCHB 0 PCHB 0 0 sg13_lv_nmos w=48u l=0.13u as=16.3p ad=16.3p ps=97u pd=97u
XCPCHB PCHB 0 cparasitic c=14f
XLSLP 0 SLP 0 0 sg13_lv_nmos w=48u l=0.13u as=16.3p ad=16.3p ps=97u pd=97u
XCSLP SLP 0 cparasitic c=14f
XLWEN 0 WEN 0 0 sg13_lv_nmos w=48u l=0.13u as=16.3p ad=16.3p ps=97u pd=97u
XCWEN WEN 0 cparasitic c=14f
XLREN 0 REN 0 0 sg13_lv_nmos w=48u l=0.13u as=16.3p ad=16.3p ps=97u pd=97u
XCREN REN 0 cparasitic c=14f
XLLE 0 LE 0 0 sg13_lv_nmos w=48u l=0.13u as=16.3p ad=16.3p ps=97u pd=97u
XCLE LE 0 cparasitic c=14f
XLLEB 0 LEB 0 0 sg13_lv_nmos w=48u l=0.13u as=16.3p ad=16.3p ps=97u pd=97u
XCLEB LEB 0 cparasitic c=14f

.tran 0.1n {tstop} 0 50p

.control
set num_threads=1
save v(VDD) i(VDD) v(CLK) v(xdut.clkd) v(LE) v(LEB) v(PCHB) v(SLP) v(WEN) v(REN)
save v(xdut.pl0) v(xdut.pl1) v(xdut.pl2) v(xdut.pl3) v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3)
save v(WWL0) v(WWL1) v(WWL2) v(WWL3) v(WWL4) v(WWL5) v(WWL6) v(WWL7)
save v(WWL8) v(WWL9) v(WWL10) v(WWL11) v(WWL12) v(WWL13) v(WWL14) v(WWL15)
save v(RWL0) v(RWL1) v(RWL2) v(RWL3) v(RWL4) v(RWL5) v(RWL6) v(RWL7)
save v(RWL8) v(RWL9) v(RWL10) v(RWL11) v(RWL12) v(RWL13) v(RWL14) v(RWL15)
run

* expected sequence, one entry a cycle
compose exp_row values 0 1 15 14 5 4 10 11 3 2 12 13 6 7 9 8 1 0 14 15 4 5 11 10 2 3 13 12 7 6 8 9 6 9 3 12 5
compose exp_wr values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 0 0 0 0
compose exp_rd values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 0 0 1 0
compose exp_slp values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 0 0
compose exp_hold values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
let cycles = length(exp_row)

let vh = vecmax(v(VDD)) / 2
let wrong = 0
let hold_wrong = 0
let missing = 0
let bus = 0
let peak = 0
let wdelay = 0
let rdelay = 0
let clkd_delay = 0
let margin = 1
let track = 1
let close = 1

let k = 0
while k < cycles
  let tk = 10n + k * 10n
  let tstart = tk - 1n
  let tlow = tk - 0.3n
  let thigh = tk + 2.5n
  let win = (time ge tk) & (time lt tk + 10n)
  let this_row = exp_row[k]
  let this_wr = exp_wr[k]
  let this_rd = exp_rd[k]
  let this_hold = exp_hold[k]
  let this_slp = exp_slp[k]

  * clock edges
  let tclk = -1
  meas tran tclk when v(CLK)=$&vh rise=1 td=$&tstart
  let tclkd = -1
  meas tran tclkd when v(xdut.clkd)=$&vh rise=1 td=$&tstart
  let tle = -1
  meas tran tle when v(LE)=$&vh rise=1 td=$&tk
  let clkd_delay = max(clkd_delay, tclkd - tclk)

  * predecode settling before CLKD
  * track is the margin left for an address that would arrive right at the edge
  let before = (time ge tk - 5n) & (time le tclkd)
  let settle = 0
  foreach line pl0 pl1 pl2 pl3 ph0 ph1 ph2 ph3
    let final = 0
    meas tran final find v(xdut.$line) at=$&tclkd
    let off = (v(xdut.$line) gt vh) ne (final gt vh)
    let settle = max(settle, vecmax(time * before * off))
  end
  if settle gt 0
    let margin = min(margin, tclkd - settle)
    let track = min(track, (tclkd - tclk) - (settle - tstart))
  end

  * write word lines
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let high = vecmax(v(WWL$n) * win)
    if (this_row eq $n) & this_wr
      if high lt 1.8 * vh
        let missing = missing + 1
      else
        let tw = -1
        meas tran tw when v(WWL$n)=$&vh rise=1 td=$&tstart
        let wdelay = max(wdelay, tw - tclk)
        let tfall = -1
        meas tran tfall when v(WWL$n)=0.2*$&vh fall=1 td=$&tk
        let close = min(close, tle - tfall)
      end
    else
      if high gt vh
        let wrong = wrong + 1 - this_hold
        let hold_wrong = hold_wrong + this_hold
      end
      let peak = max(peak, high)
    end
  end

  * read word lines
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let high = vecmax(v(RWL$n) * win)
    if (this_row eq $n) & this_rd
      if high lt 1.8 * vh
        let missing = missing + 1
      else
        let tr = -1
        meas tran tr when v(RWL$n)=$&vh rise=1 td=$&tstart
        let rdelay = max(rdelay, tr - tclk)
        let tfall = -1
        meas tran tfall when v(RWL$n)=0.2*$&vh fall=1 td=$&tk
        let close = min(close, tle - tfall)
      end
    else
      if high gt vh
        let wrong = wrong + 1 - this_hold
        let hold_wrong = hold_wrong + this_hold
      end
      let peak = max(peak, high)
    end
  end

  * column bus
  let high = vecmax(v(WEN) * win)
  if (high gt vh) ne this_wr
    let bus = bus + 1
  end
  let high = vecmax(v(REN) * win)
  if (high gt vh) ne this_rd
    let bus = bus + 1
  end
  foreach line LE LEB PCHB SLP
    let at_low = 0
    meas tran at_low find v($line) at=$&tlow
    let at_high = 0
    meas tran at_high find v($line) at=$&thigh
    let low_$line = at_low gt vh
    let high_$line = at_high gt vh
  end
  let bus = bus + (low_LE ne 1) + (low_LEB ne 0) + (low_PCHB ne this_slp) + (low_SLP ne this_slp)
  let bus = bus + (high_LE ne 0) + (high_LEB ne 1) + (high_PCHB ne max(this_rd, this_slp)) + (high_SLP ne this_slp)

  let k = k + 1
end

let tend = $&tstop_s
meas tran supply avg i(VDD) from=10n to=$&tend
let power = -supply * 2 * vh

let wwl_delay_ns = wdelay * 1e9
let rwl_delay_ns = rdelay * 1e9
let clkd_delay_ns = clkd_delay * 1e9
let clkd_margin_ns = margin * 1e9
let clkd_track_ns = track * 1e9
let wl_close_ns = close * 1e9
let idle_wl_peak_mv = peak * 1e3
let power_uw = power * 1e6
echo "wwl_delay_ns = $&wwl_delay_ns"
echo "rwl_delay_ns = $&rwl_delay_ns"
echo "clkd_delay_ns = $&clkd_delay_ns"
echo "clkd_margin_ns = $&clkd_margin_ns"
echo "clkd_track_ns = $&clkd_track_ns"
echo "wl_close_ns = $&wl_close_ns"
echo "wrong_wl = $&wrong"
echo "hold_wrong_wl = $&hold_wrong"
echo "missing_wl = $&missing"
echo "bus_errors = $&bus"
echo "idle_wl_peak_mv = $&idle_wl_peak_mv"
echo "power_uw = $&power_uw"
.endc
.end
