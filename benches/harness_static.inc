* Static harness for AC, noise and DC benches: en held high through 500 ohm, precharge and hold low, 200 ohm
* differential source whose CM follows vcm, 250 fF ADC input per side.

Vavdd avdd 0 {vdd}
Vens ens 0 {dvdd}
Ren ens en 500
Vprecharges precharges 0 0
Rprecharge precharges precharge 500
Vholds holds 0 0
Rhold holds hold 500

* TIA output stage: its CM is taken from vcm, plus cmoff for the CM-range runs
.param cmoff=0
Ecm cmvcm 0 vcm 0 1
Vcmoff cmsrc cmvcm {cmoff}
Rsp sp inp 100 noisy=0
Rsn sn inn 100 noisy=0

Cloadp outp 0 250f
Cloadn outn 0 250f
