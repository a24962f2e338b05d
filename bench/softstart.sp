Railsc soft-start block bench

.param tstop = 3u

Vdd vin 0 {vdd}
Vref vref_src 0 0.5
Rref vref_src vref 10k
Vrel rel_drv 0 pwl(0 0 100n 0 100.2n {vdd})
Rrel rel_drv ss_release 100
Vbyp byp_drv 0 pwl(0 0 2.5u 0 2.5002u {vdd})
Rbyp byp_drv ss_bypass 100

Xdut vref ref ss_release ss_bypass vin 0 railsc_softstart

* comparator input gate stand-in
Cload ref 0 20f

.save v(ref) i(Vref) i(Vdd)
.tran 1n {tstop}

.control
run
meas tran t10 when v(ref)=0.05 rise=1
meas tran t90 when v(ref)=0.45 rise=1
let tau_us = (t90 - t10) / ln(9) * 1e6
print tau_us
meas tran ref_final find v(ref) at=2.99u
let ref_final_mv = ref_final * 1e3
print ref_final_mv
shell $ROOT/scripts/cpu_seconds $$
.endc
.end
