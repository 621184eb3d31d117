* Transient harness: supplies, 100 MHz clock and en through 500 ohm with 100 ps edges,
* 200 ohm differential source whose CM follows vcm, 250 fF ADC input per side.
* The bench defines ten (en edge), tstop, and the two source voltages vsp and vsn about the CM.

Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vclk clks 0 PULSE(0 {dvdd} 2n 100p 100p 4.9n 10n)
Rclk clks clk 500
Ven ens 0 PWL(0 0 {ten} 0 {ten+100p} {dvdd})
Ren ens en 500

* TIA output stage: its CM is taken from vcm, plus cmoff for the CM-range runs
.param cmoff=0
Ecm cmvcm 0 vcm 0 1
Vcmoff cmsrc cmvcm {cmoff}
Rsp sp inp 100
Rsn sn inn 100

Cloadp outp 0 250f
Cloadn outn 0 250f

Xdut avdd dvdd 0 en clk inp inn vcm outp outn ready jamgm

* Sequencer in reset at the operating point
* In reset the gated clock sits high, and without this nodeset ngspice's operating point fails at ss_hot.
.nodeset v(xdut.precharge)={dvdd} v(xdut.hold)={dvdd} v(ready)=0
.option method=gear reltol=1e-4
