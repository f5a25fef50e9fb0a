* rsram under test with its bench supplies, reference, bias, trim and loads
.include ../design/trim.spice
.include ../design/rsram.spice
.param vin={vdd}
.param trim_offset=0
.param trim_used={max(0, min(3, trim_code + trim_offset))}
.param level_v={0.45 + 0.025*(trim_used - 1.5)}
.csparam level_v={level_v}
.csparam trim_used={trim_used}
.csparam pattern_run={pattern}

* KLU finds the operating point of the whole macro in seconds, where the default solver takes
* minutes. Trapezoidal steps, even damped with xmu=0.3, let fF storage nodes ring until whole rows
* of cells flipped as the step grew in a hold, and collapsed the step in a clocked run; gear does not.
.option klu vntol=1e-5 method=gear

Xdut CLK CE WE A0 A1 A2 A3 DIN0 DIN1 DIN2 DIN3 DIN4 DIN5 DIN6 DIN7 DIN8 DIN9 DIN10 DIN11 DIN12 DIN13 DIN14 DIN15
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15
+ SLEEP RSTN READY TRIM0 TRIM1 VREF IBIAS VDD VDDR 0 rsram

* reference: 0.45 V through 10 kOhm
VREF_SRC vref_src 0 0.45
XRVREF vref_src VREF 0 rhigh w=0.5u l=3.5u

* bias: 10 nA sourced into the diode of the regulator; R models the source's 1 GOhm output resistance
VBIAS_SUP vbias_sup 0 {vin}
IBIAS_SRC vbias_sup IBIAS 10n
RBIAS_OUT vbias_sup IBIAS 1g

* static trim pins
VTRIM0_SRC trim0_src 0 {(trim_used - 2*floor(trim_used/2)) * vin}
VTRIM1_SRC trim1_src 0 {floor(trim_used/2) * vin}
XRTRIM0 trim0_src TRIM0 0 rppd w=1u l=0.5u
XRTRIM1 trim1_src TRIM1 0 rppd w=1u l=0.5u

* loads: 10 fF on each DOUT, one kit inverter's input on READY
XCD0 DOUT0 0 cparasitic c=10f
XCD1 DOUT1 0 cparasitic c=10f
XCD2 DOUT2 0 cparasitic c=10f
XCD3 DOUT3 0 cparasitic c=10f
XCD4 DOUT4 0 cparasitic c=10f
XCD5 DOUT5 0 cparasitic c=10f
XCD6 DOUT6 0 cparasitic c=10f
XCD7 DOUT7 0 cparasitic c=10f
XCD8 DOUT8 0 cparasitic c=10f
XCD9 DOUT9 0 cparasitic c=10f
XCD10 DOUT10 0 cparasitic c=10f
XCD11 DOUT11 0 cparasitic c=10f
XCD12 DOUT12 0 cparasitic c=10f
XCD13 DOUT13 0 cparasitic c=10f
XCD14 DOUT14 0 cparasitic c=10f
XCD15 DOUT15 0 cparasitic c=10f
XREADY_LOAD ready_load READY VDD 0 sg13g2_inv_1
