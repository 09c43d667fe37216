sampler_offset: sampler input offset at two common modes
* ============================================================================
* sampler_offset.sp         Sampler offset from a slow differential ramp
* ============================================================================
.include benches/bench_drivers.spice

.param low=0.2 mid={vdd/2} span=0.2 ramp=2.02u

* supplies
vdd    vdd    0 {vdd}
vdrive vdrive 0 {vdd}

* sample clock, evaluating while ckb is low
vpulse ckraw 0 pulse(0 {vdd} 0 0.2n 0.2n 9.8n 20n)
xck    ckraw ckb vdrive 0 bench_driver

* inputs
* The difference ramps from -100 to +100 mV, 2 mV per decision, through about
* 20 kOhm of kit poly standing in for a starved ring node.
vpl    feed_pl 0 pwl(0 {low-span/2} {ramp} {low+span/2})
vnl    feed_nl 0 pwl(0 {low+span/2} {ramp} {low-span/2})
vpm    feed_pm 0 pwl(0 {mid-span/2} {ramp} {mid+span/2})
vnm    feed_nm 0 pwl(0 {mid+span/2} {ramp} {mid-span/2})
xrpl   feed_pl pl 0 sky130_fd_pr__res_high_po_0p35 l=18.4
xrnl   feed_nl nl 0 sky130_fd_pr__res_high_po_0p35 l=18.4
xrpm   feed_pm pm 0 sky130_fd_pr__res_high_po_0p35 l=18.4
xrnm   feed_nm nm 0 sky130_fd_pr__res_high_po_0p35 l=18.4

* samplers
xlow   pl nl ckb ql qbl vdd 0 filca_sampler
xmid   pm nm ckb qm qbm vdd 0 filca_sampler

.control
set num_threads=1
save ql qm feed_pl feed_nl feed_pm feed_nm vdd
tran 0.1n 2.02u
let half = 0.5 * v(vdd)[0]
let dlow = v(feed_pl) - v(feed_nl)
let dmid = v(feed_pm) - v(feed_nm)
meas tran tlow when v(ql)=$&half rise=1 td=30n
meas tran tmid when v(qm)=$&half rise=1 td=30n
meas tran vlow find dlow at=tlow
meas tran vmid find dmid at=tmid
let offset_low = 1000 * vlow
let offset_mid = 1000 * vmid
echo offset_low_mv = $&offset_low
echo offset_mid_mv = $&offset_mid
.endc
.end
