* phase generator timing and supply current

.param duty=0.5
.param period=1u

vdd vdd 0 {vdd}
vss vss 0 0

* clock from a logic source
vclk clks 0 pulse(0 {vdd} 100n 2n 2n {duty*period - 2n} {period})
rclk clks clk 1k

x1 vdd vss clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b pr pr_b lc phasegen

* switch gates and the latch clock
c1 phi1 0 40f
c2 phi1_b 0 40f
c3 phi2 0 40f
c4 phi2_b 0 40f
c5 phi1e 0 20f
c6 phi1e_b 0 20f
c7 pr 0 20f
c8 pr_b 0 20f
c9 lc 0 10f

.control
set num_threads=1
tran 0.1n 3.2u

* third cycle, clock rising at 2.1 us
let half = v(vdd)[0] / 2
let start = 2.05u
let stop = start + 1u
let t_gap12 = -1
let t_gap21 = -1
let t_lead = -1
let t_prgap = -1
let t_prwidth = -1
let t_lclead = -1
let t_lcphi2 = -1
let t_phi1 = -1
let t_phi2 = -1
let q_vdd = 0
meas tran t_gap12 trig v(phi1) val=$&half td=$&start fall=1 targ v(phi2) val=$&half td=$&start rise=1
meas tran t_gap21 trig v(phi2) val=$&half td=$&start fall=1 targ v(phi1) val=$&half td=$&start rise=1
meas tran t_lead trig v(phi1e) val=$&half td=$&start fall=1 targ v(phi1) val=$&half td=$&start fall=1
meas tran t_prgap trig v(phi1e) val=$&half td=$&start fall=1 targ v(pr) val=$&half td=$&start rise=1
meas tran t_prwidth trig v(phi2) val=$&half td=$&start rise=1 targ v(pr) val=$&half td=$&start fall=1
meas tran t_lclead trig v(lc) val=$&half td=$&start rise=1 targ v(phi1e) val=$&half td=$&start rise=1
meas tran t_lcphi2 trig v(lc) val=$&half td=$&start rise=1 targ v(phi2) val=$&half td=$&start fall=1
meas tran t_phi1 trig v(phi1) val=$&half td=$&start rise=1 targ v(phi1) val=$&half td=$&start fall=1
meas tran t_phi2 trig v(phi2) val=$&half td=$&start rise=1 targ v(phi2) val=$&half td=$&start fall=2
meas tran q_vdd integ i(vdd) from=$&start to=$&stop

if t_gap12 <= 0 or t_gap21 <= 0 or t_lead <= 0 or t_prgap <= 0 or t_prwidth <= 0 or t_lclead <= 0 or t_lcphi2 <= 0 or t_phi1 <= 0 or t_phi2 <= 0
  echo "error: a phase edge is missing or out of order"
  quit 1
end

let gap12_ns = t_gap12 * 1e9
let gap21_ns = t_gap21 * 1e9
let lead_ns = t_lead * 1e9
let pr_gap_ns = t_prgap * 1e9
let pr_width_ns = t_prwidth * 1e9
let lc_lead_ns = t_lclead * 1e9
let lc_phi2_ns = t_lcphi2 * 1e9
let phi1_width_ns = t_phi1 * 1e9
let phi2_width_ns = t_phi2 * 1e9
let iphase_ua = -q_vdd / 1u * 1e6
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "lead_ns = $&lead_ns"
echo "pr_gap_ns = $&pr_gap_ns"
echo "pr_width_ns = $&pr_width_ns"
echo "lc_lead_ns = $&lc_lead_ns"
echo "lc_phi2_ns = $&lc_phi2_ns"
echo "phi1_width_ns = $&phi1_width_ns"
echo "phi2_width_ns = $&phi2_width_ns"
echo "iphase_ua = $&iphase_ua"

rusage time
.endc
.end
