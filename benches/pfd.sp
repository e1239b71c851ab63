pfd phase sweep, dead zone and hold release
.param dphi=0
.param fb_delay=0
.param hold_low=0.1n

vdd vdd 0 {vdd}
vdd_pfd vdd_pfd 0 {vdd}
vhalf half 0 {vdd/2}

* taps t0 and t8
vref ref_src 0 pulse(0 {vdd} 2n 70p 70p 2.43n 5n)
rref ref_src ref 300
vfb fb_src 0 pulse(0 {vdd} {2n+fb_delay+dphi} 70p 70p 2.43n 5n)
rfb fb_src fb 300

* hold from the logic
vhold hold_src 0 pwl(0 {vdd} {hold_low} {vdd} {hold_low+0.2n} 0)
rhold hold_src hold 1k

xdut vdd_pfd 0 ref fb hold up upb dn dnb pfd

* charge pump on a held control voltage, with its references
xbias vdd 0 nbias pbias bias
vctrl vctrl 0 0.7
xline vdd 0 vctrl vfast vbn vbp icp_n icp_p line_bias
xpump vdd 0 up upb dn dnb vctrl icp_n icp_p nbias charge_pump

.control
set num_threads=1
option method=trap

* phase sweep, fb minus ref
set labels = ( m300 m100 m30 m10 m3 0 3 10 30 100 300 )
set values = ( -300e-12 -100e-12 -30e-12 -10e-12 -3e-12 0 3e-12 10e-12 30e-12 100e-12 300e-12 )
set k = 1
set up_make_min = 1e4
set dn_make_min = 1e4
foreach label $labels
  set value = $values[$k]
  alterparam dphi = $value
  reset
  tran 5p 15n
  let vh = v(half)[0]
  let vlow = vh/2
  let vhigh = 3*vh/2

  * The pump's pmos switches follow the falling edges of upb and up, its nmos switches the
  * rising edges of dn and dnb, so those edges bound the pulses.
  meas tran up_on when v(upb)=$&vh fall=1 td=11.5n
  meas tran up_off when v(up)=$&vh fall=1 td=11.5n
  meas tran dn_on when v(dn)=$&vh rise=1 td=11.5n
  meas tran dn_off when v(dnb)=$&vh rise=1 td=11.5n
  meas tran ref_edge when v(ref)=$&vh rise=1 td=11.5n
  meas tran fb_edge when v(fb)=$&vh rise=1 td=11.5n
  let up_ns = (up_off - up_on)*1e9
  let dn_ns = (dn_off - dn_on)*1e9
  let diff_ps = (up_ns - dn_ns)*1e3
  echo "pfd_up_ns_$label = $&up_ns"
  echo "pfd_dn_ns_$label = $&dn_ns"
  echo "pfd_diff_ps_$label = $&diff_ps"

  * make before break: the switch turning off crosses a quarter swing from its on level later
  * than the one turning on
  meas tran upb_low when v(upb)=$&vlow fall=1 td=11.5n
  meas tran up_low_end when v(up)=$&vlow rise=1 td=11.5n
  meas tran up_low when v(up)=$&vlow fall=1 td=11.5n
  meas tran upb_low_end when v(upb)=$&vlow rise=1 td=11.5n
  meas tran dn_high when v(dn)=$&vhigh rise=1 td=11.5n
  meas tran dnb_high_end when v(dnb)=$&vhigh fall=1 td=11.5n
  meas tran dnb_high when v(dnb)=$&vhigh rise=1 td=11.5n
  meas tran dn_high_end when v(dn)=$&vhigh fall=1 td=11.5n
  let up_make = min(up_low_end - upb_low, upb_low_end - up_low)*1e12
  let dn_make = min(dnb_high_end - dn_high, dn_high_end - dnb_high)*1e12
  let up_make = min(up_make, $up_make_min)
  let dn_make = min(dn_make, $dn_make_min)
  set up_make_min = "$&up_make"
  set dn_make_min = "$&dn_make"
  if $value = 0
    let overlap = (min(up_off, dn_off) - max(up_on, dn_on))*1e9
    let path_skew = ((up_on - ref_edge) - (dn_on - fb_edge))*1e12
    let ref_up = (up_on - ref_edge)*1e12
    echo "pfd_overlap_ns = $&overlap"
    echo "pfd_path_skew_ps = $&path_skew"
    echo "pfd_ref_to_up_ps = $&ref_up"
    meas tran supply avg i(vdd_pfd) from=5n to=15n
    let power = -supply*2*vh*1e6
    echo "pfd_power_uw = $&power"
  end
  let next = $k + 1
  set k = "$&next"
end

echo "pfd_up_make_ps = $up_make_min"
echo "pfd_dn_make_ps = $dn_make_min"

* hold release with the line at 0.8 period, hold falling between the edges at 12 and 17 ns
alterparam dphi = 0
alterparam fb_delay = 4n
alterparam hold_low = 13.3n
reset
tran 5p 30n
let vh = v(half)[0]
meas tran release_edge when v(ref)=$&vh rise=1 td=13.5n
meas tran release when v(xdut.reset_n)=$&vh rise=1 td=13.5n
meas tran first_dn when v(dn)=$&vh rise=1 td=13.5n
meas tran first_up when v(upb)=$&vh fall=1 td=13.5n
meas tran first_fb when v(fb)=$&vh rise=1 td=17.5n
let release_ps = (release - release_edge)*1e12
let lead_ns = (first_up - first_dn)*1e9
let first_up_ref_ns = (first_up - release_edge)*1e9
let first_dn_fb_ns = (first_dn - first_fb)*1e9
echo "pfd_release_after_ref_ps = $&release_ps"
echo "pfd_first_dn_lead_ns = $&lead_ns"
echo "pfd_first_up_after_release_edge_ns = $&first_up_ref_ns"
echo "pfd_first_dn_after_fb_ns = $&first_dn_fb_ns"
let next_edge = (first_up_ref_ns gt 2.5) * (first_up_ref_ns lt 7.5) * (abs(lead_ns - 1) lt 0.2)
echo "pfd_release_pairs_next_ref = $&next_edge"

.endc
.end
