# Output CM below the ADC range, and 2.3 dB of passband loss

The first afe run at tt put the buffer output CM at 0.193 V, under the ADC's 0.2 V, and the DC gain from
the source to the ADC input at -2.3 dB. vcm sat at 0.553 V, and the NMOS followers lost 1.6 dB and about
60 mV to body effect, with their sources near 0.2 V over a grounded substrate.

Fix: the vcm replica resistor went from 80 um to 105 um of rppd, which raises vcm by about 60 mV and gives
the tails more VDS, and each follower sits in an isolated p-well (isolbox) with its body on its source. The
same run then read an output CM of 0.250 V and a DC gain of -1.24 dB.
