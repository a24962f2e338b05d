* Railsc power stage open-loop testbench

.param tog=20n dead=1n edge=200p t0=0.5n iload=300u
.param vo_ic={vdd/3-iload*110} vc1_ic={(vdd+vo_ic)/2} vc2_ic={(vdd-vo_ic)/2}
.param rac=1e12 rforce=1e12 vheld=0.5
.csparam vsupply={vdd} iload_c={iload}

* supply
Vin vin 0 {vdd}

* two-phase drive with 1 ns dead time through the clkgen buffer's output resistance
Vp1 p1drive 0 pulse(0 {vdd} {t0} {edge} {edge} {tog-dead-edge} {2*tog})
Vp2 p2drive 0 pulse(0 {vdd} {t0+tog} {edge} {edge} {tog-dead-edge} {2*tog})
Rp1 p1drive p1 100
Rp2 p2drive p2 100

XDUT p1 p2 vout vin 0 railsc_stage

* load
Iload vout 0 {iload}
Cload vout 0 100p

* AC probes on the plates and the output, open until rac is made small
Vact1 act1 0 dc 1.2 ac 0
Vacb1 acb1 0 dc 0.25 ac 0
Vact2 act2 0 dc 0.9 ac 0
Vacb2 acb2 0 dc 0.25 ac 0
Vacout acout 0 dc 0.5 ac 0
Ract1 xdut.t1 act1 {rac}
Racb1 xdut.b1 acb1 {rac}
Ract2 xdut.t2 act2 {rac}
Racb2 xdut.b2 acb2 {rac}
Racout vout acout {rac}

* Plate sources for the gate-energy run, open until rforce is made small. They hold
* every plate on its ideal waveform, so vin then feeds the drivers alone. The plates
* move 0.25 ns after the middle of each dead time, when every switch is off.
.param tmove={t0+tog-dead/2+0.25n} xmid={(vdd+vheld)/2}
Vft1 ft1 0 pulse({vdd} {xmid} {tmove} {edge} {edge} {tog-edge} {2*tog})
Vft2 ft2 0 pulse({vheld} {xmid} {tmove} {edge} {edge} {tog-edge} {2*tog})
Vfb1 fb1 0 pulse({vheld} 0 {tmove} {edge} {edge} {tog-edge} {2*tog})
Vfb2 fb2 0 pulse(0 {vheld} {tmove} {edge} {edge} {tog-edge} {2*tog})
Vfout fout 0 {vheld}
Rft1 xdut.t1 ft1 {rforce}
Rft2 xdut.t2 ft2 {rforce}
Rfb1 xdut.b1 fb1 {rforce}
Rfb2 xdut.b2 fb2 {rforce}
Rfout vout fout {rforce}

* start in the dead time that ends phase 2
.ic v(vout)={vo_ic} v(xdut.t1)={vc1_ic} v(xdut.b1)=0 v(xdut.t2)={vo_ic+vc2_ic} v(xdut.b2)={vo_ic}

.control
set noaskquit

* Measure the plate capacitances at 1 MHz with every switch off. Driving the top
* plate with the bottom one leaves only the bottom-plate share in the current.
echo "stage: plate capacitances"
alterparam rac=1m
reset
save i(vacb1) i(vacb2) i(vacout)
alter @vacb1[acmag]=1
alter @vact1[acmag]=1
ac lin 1 1meg 1meg
let cap = abs(imag(i(vacb1)))/(2*pi*1e6)
set cb1 = "$&cap"
alter @vact1[acmag]=0
ac lin 1 1meg 1meg
let cap = abs(imag(i(vacb1)))/(2*pi*1e6)
set c1b1 = "$&cap"
alter @vacb1[acmag]=0
alter @vacb2[acmag]=1
alter @vact2[acmag]=1
ac lin 1 1meg 1meg
let cap = abs(imag(i(vacb2)))/(2*pi*1e6)
set cb2 = "$&cap"
alter @vact2[acmag]=0
ac lin 1 1meg 1meg
let cap = abs(imag(i(vacb2)))/(2*pi*1e6)
set c2b2 = "$&cap"
alter @vacb2[acmag]=0
alter @vacout[acmag]=1
ac lin 1 1meg 1meg
let cap = abs(imag(i(vacout)))/(2*pi*1e6)
let c1_pf = ($c1b1 - $cb1)/1p
let c2_pf = ($c2b2 - $cb2)/1p
let cb1_pct = 100*$cb1/($c1b1 - $cb1)
let cb2_pct = 100*$cb2/($c1b1 - $cb1)
let cout_pf = cap/1p
print c1_pf c2_pf cb1_pct cb2_pct cout_pf
let ctot = ($c1b1 - $cb1) + ($c2b2 - $cb2)
set ctot = "$&ctot"

* Take the gate energy from vin over four whole periods with the plates held.
echo "stage: gate energy"
alterparam rac=1e12
alterparam rforce=1m
reset
save i(vin)
tran 0.1n 210n 50n
let charge = integ(i(vin))
let egate_pj = -charge[length(charge)-1]*vsupply/4/1p
print egate_pj

* Run the three toggle rates open loop, each from a start near its steady state.
* The slow-switching part of that guess is 0.395/(Ctot f) from the measured
* capacitance, and the fast-switching part comes from the 25 MHz run.
set rfast = 80
alterparam rforce=1e12
foreach rate 20 40 200
  echo "stage: toggle every $rate ns"
  let tog = $rate*1n
  let rslow = 0.395/($ctot/(2*tog))
  let vstart = vsupply/3 - iload_c*sqrt(rslow^2 + $rfast^2)
  set rslow = "$&rslow"
  alterparam tog = $&tog
  alterparam vo_ic = $&vstart
  reset
  save vout p1 p2 xdut.g1 xdut.g2 xdut.g3 xdut.g4 xdut.g5 xdut.g6 xdut.g7
  if $rate eq 20
    tran 0.1n 560n 400n
  end
  if $rate eq 40
    tran 0.1n 560n 320n
  end
  if $rate eq 200
    tran 1n 3.6u 2.8u
  end

  * average over the whole periods saved
  let area = integ(v(vout))
  let mean = area[length(area)-1]/(time[length(time)-1] - time[0])
  let vout_t{$rate}_mv = mean/1m
  let ro_t{$rate}_ohm = (vsupply/3 - mean)/iload_c
  print vout_t{$rate}_mv ro_t{$rate}_ohm

  if $rate eq 20
    let ro_ohm = ro_t20_ohm
    print ro_ohm
    let rfast = sqrt(abs(ro_ohm^2 - $rslow^2))
    set rfast = "$&rfast"

    * Take each driver delay at vin/2 as the time its switch lags the phase
    * input, summed over the four periods saved.
    let half = vsupply/2
    let ramp = (v(p1) - half)/0.2 + 0.5
    let p1high = (ramp gt 1) + ramp*(ramp gt 0)*(ramp le 1)
    let ramp = (v(p2) - half)/0.2 + 0.5
    let p2high = (ramp gt 1) + ramp*(ramp gt 0)*(ramp le 1)
    let delays = vector(14)
    foreach k 1 2 3 4 5 6 7
      let ramp = (v(xdut.g$k) - half)/0.2 + 0.5
      let ghigh = (ramp gt 1) + ramp*(ramp gt 0)*(ramp le 1)
      let first = ($k eq 1) or ($k eq 3) or ($k eq 4) or ($k eq 6)
      let pmos = ($k eq 1) or ($k eq 2)
      let phase = first*p1high + (1 - first)*p2high
      let off = pmos*ghigh + (1 - pmos)*(1 - ghigh)
      let lag = integ(phase*off)
      let delays[$k - 1] = lag[length(lag)-1]/4
      let lag = integ((1 - phase)*(1 - off))
      let delays[$k + 6] = lag[length(lag)-1]/4
    end
    let skew_ps = (vecmax(delays) - vecmin(delays))/1p
    let delay_max_ps = vecmax(delays)/1p
    print skew_ps delay_max_ps
  end
end

* CPU time of this run
echo
shell $ROOT/scripts/cpu_seconds $$
.endc
.end
