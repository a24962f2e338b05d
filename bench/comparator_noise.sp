Railsc comparator noise estimate
* sparse solver, since KLU refuses .noise
.options sparse
.csparam vsupply = {vdd}
.csparam vhalf = {vdd/2}

* device under test
Xdut clk run run check inp inn req above vin 0 railsc_comparator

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
save v(xdut.latchreset) v(xdut.common) v(xdut.ctail) v(xdut.xp) v(xdut.xn) v(xdut.dp) v(xdut.dn) @m.xdut.xma1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xma6.msky130_fd_pr__pfet_01v8[id] @m.xdut.xmb1.msky130_fd_pr__pfet_01v8[id]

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
let vcommon = 0
let vctail = 0
let vx = 0
let vd = 0
let ipair = 0
let xmean = (v(xdut.xp) + v(xdut.xn)) / 2
let dmean = (v(xdut.dp) + v(xdut.dn)) / 2
let pair = 5 * @m.xdut.xma1.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xma6.msky130_fd_pr__pfet_01v8[id] + 4 * @m.xdut.xmb1.msky130_fd_pr__pfet_01v8[id]
meas tran vcommon find v(xdut.common) at=$&tmid > /dev/null
meas tran vctail find v(xdut.ctail) at=$&tmid > /dev/null
meas tran vx find xmean at=$&tmid > /dev/null
meas tran vd find dmean at=$&tmid > /dev/null
meas tran ipair find pair at=$&tmid > /dev/null
if vx < 0.1 or vcommon <= vx or ipair <= 0
  echo "mid-integration bias not read"
  quit 1
end
set common = $&vcommon
set ctail = $&vctail
set x = $&vx
set d = $&vd
set pair = $&ipair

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

* check that the holds reach the cell's own nodes, through devices that carry no current
save @m.xdut.xmd1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xms2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xmt3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xml3.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xml4.msky130_fd_pr__nfet_01v8[vds]
op
let holderror = abs(@m.xdut.xmd1.msky130_fd_pr__pfet_01v8[vds] - ($common - $x))
let holderror = holderror + abs(@m.xdut.xms2.msky130_fd_pr__pfet_01v8[vds] - ($&vsupply - $x))
let holderror = holderror + abs(@m.xdut.xmt3.msky130_fd_pr__pfet_01v8[vds] - ($&vsupply - $ctail))
let holderror = holderror + abs(@m.xdut.xml3.msky130_fd_pr__nfet_01v8[vds] - $d)
let holderror = holderror + abs(@m.xdut.xml4.msky130_fd_pr__nfet_01v8[vds] - $d)
if holderror > 1m
  echo "the holds do not set the cell's bias"
  quit 1
end

* sweep from six decades below the noise bandwidth of the integration to a decade above
save all
set sqrnoise
noise v(xdut.xp, xdut.xn) vinp dec 20 $fstart $fstop 1
setplot previous

* collect the output spectra of the MOS devices and resistors
* Each device's total and its channel or body thermal noise must be at least zero, because
* a kit model that gives negative thermal noise would only make the figure read low.
set pfets = ( xmg3 xmg4 xme2 xme4 xmt1 xmt2 xmt3 xmt4 xma1 xma2 xma3 xma4 xma5 xma6 )
set pfets = ( $pfets xmb1 xmb2 xmb3 xmb4 xmd1 xmd2 xmc1 xmc2 xmc3 xmc4 xmc5 xmc6 xmc7 )
set pfets = ( $pfets xms1 xms2 xms3 xms4 xms5 xmf1 xmf2 xmf3 xmf4 xmf5 xmf6 xmf7 xmk2 )
set pfets = ( $pfets xml1 xml2 xmq2 xmq4 xmq6 xmq8 xmp2 xmp5 xmh5 xmh6 xmh7 xmh8 )
set nfets = ( xmg1 xmg2 xme1 xme3 xme5 xmk1 xml3 xml4 xmr1 xmr2 xmr3 xmq1 xmq3 xmq5 xmq7 )
set nfets = ( $nfets xmp1 xmp3 xmp4 xmh1 xmh2 xmh3 xmh4 )
let mos = 0 * frequency
let poly = 0 * frequency
let negative = 0
foreach device $pfets
  let mos = mos + onoise.m.xdut.{$device}.msky130_fd_pr__pfet_01v8
  let negative = negative + (vecmin(onoise.m.xdut.{$device}.msky130_fd_pr__pfet_01v8) lt 0)
  let negative = negative + (vecmin(onoise.m.xdut.{$device}.msky130_fd_pr__pfet_01v8.id) lt 0)
end
foreach device $nfets
  let mos = mos + onoise.m.xdut.{$device}.msky130_fd_pr__nfet_01v8
  let negative = negative + (vecmin(onoise.m.xdut.{$device}.msky130_fd_pr__nfet_01v8) lt 0)
  let negative = negative + (vecmin(onoise.m.xdut.{$device}.msky130_fd_pr__nfet_01v8.id) lt 0)
end
let mos = mos + onoise.m.xsoft.xmrp.msky130_fd_pr__pfet_01v8
let negative = negative + (vecmin(onoise.m.xsoft.xmrp.msky130_fd_pr__pfet_01v8) lt 0)
let negative = negative + (vecmin(onoise.m.xsoft.xmrp.msky130_fd_pr__pfet_01v8.id) lt 0)
foreach device xmrn xms xmb xmd
  let mos = mos + onoise.m.xsoft.{$device}.msky130_fd_pr__nfet_01v8
  let negative = negative + (vecmin(onoise.m.xsoft.{$device}.msky130_fd_pr__nfet_01v8) lt 0)
  let negative = negative + (vecmin(onoise.m.xsoft.{$device}.msky130_fd_pr__nfet_01v8.id) lt 0)
end
foreach segment xr1 xr2 xr3 xr4
  let poly = poly + onoise_r.xsoft.{$segment}.rbody + onoise_r.xsoft.{$segment}.rhead
  let negative = negative + (vecmin(onoise_r.xsoft.{$segment}.rbody_thermal) lt 0)
  let negative = negative + (vecmin(onoise_r.xsoft.{$segment}.rhead_thermal) lt 0)
end
let source = onoise_rref
let negative = negative + (vecmin(onoise_rref_thermal) lt 0)

* integrate input-referred power up to the band edge
* Each output spectrum is divided by the gain at its frequency, so the shares are of the
* input-referred power that noise_uv gives. The sweep starts exactly six decades below
* the band edge, so the edge is one of its points.
let total = 0
let mospower = 0
let polypower = 0
let sourcepower = 0
let count = length(frequency)
let lower = real(frequency[0, count - 2])
let upper = real(frequency[1, count - 1])
let width = (upper - lower) * (upper le $band * 1.0001) / 2
let referral = inoise_spectrum / onoise_spectrum
let mos = mos * referral
let poly = poly * referral
let source = source * referral
let total = mean((inoise_spectrum[0, count - 2] + inoise_spectrum[1, count - 1]) * width) * (count - 1)
let mospower = mean((mos[0, count - 2] + mos[1, count - 1]) * width) * (count - 1)
let polypower = mean((poly[0, count - 2] + poly[1, count - 1]) * width) * (count - 1)
let sourcepower = mean((source[0, count - 2] + source[1, count - 1]) * width) * (count - 1)

* fail on a missing, zero or negative contribution, or on shares that miss the total
let valid = (negative eq 0) * (total gt 0) * (mospower gt 0) * (polypower gt 0) * (sourcepower gt 0)
let valid = valid * (abs(mospower + polypower + sourcepower - total) lt 0.01 * total)
if valid < 1
  echo "noise contributions missing, zero, negative or unaccounted"
  quit 1
end

* report
let noise_uv = sqrt(total) * 1e6
let noise_band_mhz = $band / 1e6
let noise_mos_pct = 100 * mospower / total
let noise_res_pct = 100 * (polypower + sourcepower) / total
let tint_ns = $tint * 1e9
let pair_ua = $pair * 1e6
echo
echo "Estimate from .noise at a frozen mid-integration bias, not a periodic noise analysis"
echo "noise_uv = $&noise_uv"
echo "noise_band_mhz = $&noise_band_mhz"
echo "noise_mos_pct = $&noise_mos_pct"
echo "noise_res_pct = $&noise_res_pct"
echo "tint_ns = $&tint_ns"
echo "pair_ua = $&pair_ua"
shell $ROOT/scripts/cpu_seconds $$
.endc
.end
