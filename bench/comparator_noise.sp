Railsc comparator noise estimate
* sparse solver, since KLU refuses .noise
.options sparse
.csparam vsupply = {vdd}
.csparam vhalf = {vdd/2}

* device under test
Xdut clk run run check inp inn req above vin vin vin 0 railsc_comparator

* supply, clock and controls
Vvin vin 0 {vdd}
Vclk clk_pulse 0 dc 0 pulse(0 {vdd} 5n 200p 200p 9.8n 20n)
Vclkhold clk clk_pulse 0
Vrun run 0 {vdd}
Vcheck check 0 0
Creq req 0 10f
Cabove above 0 3f

* vout on inp, ref on inn through its 10 kohm source and the bypassed soft-start
Vinp inp 0 dc 0.5 ac 1
Vref ref_src 0 0.5
Rref ref_src vref 10k
Xsoft vref inn release bypass vin 0 railsc_softstart
Vrelease release 0 {vdd}
Vbypass bypass 0 {vdd}

* DC holds on the charge-storing nodes, open until rswitch is lowered
.subckt hold node
Vlevel level 0 0
Rswitch level coil 1e15 noisy=0
Lcoil coil node 1e9
.ends hold
Xholdcommon xdut.common hold
Xholdctail xdut.ctail hold
Xholdxp xdut.xp hold
Xholdxn xdut.xn hold
Xholddp xdut.dp hold
Xholddn xdut.dn hold

.control
save v(xdut.latchreset) v(xdut.common) v(xdut.ctail) v(xdut.xp) v(xdut.xn) v(xdut.dp) v(xdut.dn)

* time the integration of the second decision
tran 10p 40n
let tstart = 0
let tend = 0
let gap = v(xdut.common) - (v(xdut.xp) + v(xdut.xn)) / 2
meas tran tstart when v(xdut.latchreset)=$&vhalf fall=1 td=20n > /dev/null
meas tran tend when gap=0.1 fall=1 td=$&tstart > /dev/null
if tstart < 20n or tend <= tstart
  echo "integration window not found"
  quit 1
end
let tint = tend - tstart
let tmid = (tstart + tend) / 2
let band = 1 / (2 * tint)
let fstart = band / 1e6
let fstop = band * 10
set tint = $&tint
set band = $&band
set fstart = $&fstart
set fstop = $&fstop

* read the bias at mid-integration
* A name that misses the cell's own net makes a new node that only its hold reaches, which
* stays at 0 V, so every held node must have moved in the transient.
let live = 1
foreach node common ctail xp xn dp dn
  let live = live * (vecmax(v(xdut.{$node})) gt 0.1)
end
if live < 1
  echo "a held node is not the cell's own"
  quit 1
end
let vcommon = 0
let vctail = 0
let vx = 0
let vd = 0
let xmean = (v(xdut.xp) + v(xdut.xn)) / 2
let dmean = (v(xdut.dp) + v(xdut.dn)) / 2
meas tran vcommon find v(xdut.common) at=$&tmid > /dev/null
meas tran vctail find v(xdut.ctail) at=$&tmid > /dev/null
meas tran vx find xmean at=$&tmid > /dev/null
meas tran vd find dmean at=$&tmid > /dev/null
if vx < 0.1 or vcommon <= vx
  echo "mid-integration bias not read"
  quit 1
end
set common = $&vcommon
set ctail = $&vctail
set x = $&vx
set d = $&vd

* freeze that bias with clk high
* The window runs from the release of the latch reset until the pair's drains come within
* 100 mV of common and the pair leaves saturation. Each charge-storing node is held at its
* level in the middle of the window through a coil, which sets every device's bias at DC
* and leaves the nodes free across the noise band.
alter v.xholdcommon.vlevel dc = $common
alter v.xholdctail.vlevel dc = $ctail
alter v.xholdxp.vlevel dc = $x
alter v.xholdxn.vlevel dc = $x
alter v.xholddp.vlevel dc = $d
alter v.xholddn.vlevel dc = $d
foreach node common ctail xp xn dp dn
  alter r.xhold{$node}.rswitch = 1
end
alter vclkhold dc = $&vsupply

* sweep from six decades below the noise bandwidth of the integration to a decade above
save all
set sqrnoise
noise v(xdut.xp, xdut.xn) vinp dec 20 $fstart $fstop 1
setplot previous

* write the spectra for the post, which sums them by device kind
set filetype = ascii
write noise.raw
let tint_ns = $tint * 1e9
let noise_band_mhz = $band / 1e6
echo
echo "Estimate from .noise at a frozen mid-integration bias, not a periodic noise analysis"
echo "noise_band_mhz = $&noise_band_mhz"
echo "tint_ns = $&tint_ns"
shell $ROOT/scripts/cpu_seconds $$
.endc
.end
