* Sources and load of the whole-circuit benches

* supply, clock and reference through their source impedances
Vsupply supply 0 {vdd}
Rsupply supply vin 1
* The period is also a vector for the control sections that count clock edges.
.param clock_period=20n
.csparam clock_period={clock_period}
Vclock clock_drive 0 pulse(0 {vdd} 0 200p 200p {clock_period/2 - 200p} {clock_period})
Rclock clock_drive clk 100
Vreference reference 0 0.5
Rreference reference vref 10k

* load capacitance outside the macro
Cload vout 0 100p

* Processor profile: 10% leakage and one triangular spike a 40 ns cycle,
* 2 ns rise and 8 ns fall, 2 ns after a rising clock edge. The spike's
* mean is peak/8, so the peak is 7.2 times the mean load. A zero pulse
* width would default to the stop time, so it is 1 ps. The tanh term
* only fades the load below 0.2 V so that it cannot drive vout negative
* during wake; it is 1 within 1e-6 above 0.4 V.
.subckt processor load vss iavg=200u
Vspike spike vss pulse(0 {7.2*iavg} 2n 2n 8n 1p 40n)
Bload load vss I = (v(spike, vss) + {0.1*iavg}) * tanh(v(load, vss)/50m)
.ends processor
