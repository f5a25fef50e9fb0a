rsram_seq from its synthesised kit cells: reset, sleep to RETAIN, wake, release in DISCHARGE
.param vdd=1.2

VDD VDD 0 {vdd}

XDUT CLK RSTN SLEEP READY ACC_EN SLP_BL REG_EN HDR_OFF DIS VDD 0 rsram_seq

* clock, 100 MHz, first rise at 10 ns
VCLK SCLK 0 PULSE(0 {vdd} 9.925n 150p 150p 4.85n 10n)
XRCLK SCLK CLK 0 rppd w=0.5u l=1u

* reset released and SLEEP moved at falling edges; reset asserted again at 235 ns, while CLK is high
VRSTN SRSTN 0 PWL(0 0 24.925n 0 25.075n {vdd} 234.925n {vdd} 235.075n 0)
VSLEEP SSLEEP 0 PWL(0 0 44.925n 0 45.075n {vdd} 134.925n {vdd} 135.075n 0
+ 164.925n 0 165.075n {vdd} 204.925n {vdd} 205.075n 0)
XRRSTN SRSTN RSTN 0 rppd w=0.5u l=1u
XRSLEEP SSLEEP SLEEP 0 rppd w=0.5u l=1u

* loads: a latch or switch gate and the wire to the next block
XLREADY 0 READY 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLACC 0 ACC_EN 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLSLP 0 SLP_BL 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLREG 0 REG_EN 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLHDR 0 HDR_OFF 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLDIS 0 DIS 0 0 sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCREADY READY 0 cparasitic c=10f
XCACC ACC_EN 0 cparasitic c=10f
XCSLP SLP_BL 0 cparasitic c=10f
XCREG REG_EN 0 cparasitic c=10f
XCHDR HDR_OFF 0 cparasitic c=10f
XCDIS DIS 0 cparasitic c=10f

.tran 0.1n 240n 0 50p

.control
set num_threads=1
save v(VDD) v(CLK) v(READY) v(ACC_EN) v(SLP_BL) v(REG_EN) v(HDR_OFF) v(DIS)
run

* outputs 3 ns after each rising edge from 10 ns to 230 ns, and once more at 238 ns after the reset
compose exp_ready   values 0 0 1 1 0 0 0 0 0 0 0 0 0 0 1 1 0 0 0 0 0 1 1 0
compose exp_slp     values 0 0 0 0 1 1 1 1 1 1 1 1 1 0 0 0 1 1 1 1 0 0 0 0
compose exp_hdr     values 0 0 0 0 0 1 1 1 1 1 1 1 1 0 0 0 0 1 1 1 0 0 0 0
compose exp_dis     values 0 0 0 0 0 0 1 1 1 1 0 0 0 0 0 0 0 0 1 1 0 0 0 0
let samples = length(exp_ready)
let vh = vecmax(v(VDD)) / 2

let errors = 0
let k = 0
while k < samples
  let t = 10n + k * 10n + 3n
  if k eq samples - 1
    let t = 238n
  end
  foreach line READY ACC_EN SLP_BL REG_EN HDR_OFF DIS
    let level = 0
    meas tran level find v($line) at=$&t
    let got_$line = level gt vh
  end
  let wrong = (got_READY ne exp_ready[k]) | (got_ACC_EN ne exp_ready[k])
  let wrong = wrong | (got_SLP_BL ne exp_slp[k]) | (got_REG_EN ne exp_slp[k])
  let wrong = wrong | (got_HDR_OFF ne exp_hdr[k]) | (got_DIS ne exp_dis[k])
  let errors = errors + wrong
  let k = k + 1
end

* clock to DIS, and time with DIS on while HDR_OFF is already low
let t_clk = 0
meas tran t_clk when v(CLK)=$&vh rise=7
let t_dis = 0
meas tran t_dis when v(DIS)=$&vh rise=1
let clk_to_dis_ns = (t_dis - t_clk) * 1e9
let overlap = (v(DIS) gt 0.3) & (v(HDR_OFF) lt vh)
let overlap_ps = integ(overlap)
let overlap_ps = vecmax(overlap_ps) * 1e12

echo "errors = $&errors"
echo "clk_to_dis_ns = $&clk_to_dis_ns"
echo "dis_overlap_ps = $&overlap_ps"
.endc
.end
