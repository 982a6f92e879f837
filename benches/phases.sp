* phases: phase_gen pair under the controller, 40 MS/s, run high then low
.include cells/controller.spice
.include cells/phase_gen.spice

.param tclk=25n ten_rise=20n ten_fall=820n

* supply, channel A's phase generator on its own source
Vdd vdd 0 {vdd}
Vdd_a vdd_a 0 {vdd}

* clock through the source resistance and a kit clock buffer
Vclk clk_src 0 PULSE(0 {vdd} 5n 100p 100p {tclk/2-100p} {tclk})
Rclk clk_src clk_pad 50
Xclkbuf clk_pad 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
Cw_clk clk 0 20f

* static pins
Ven en_src 0 PWL(0 0 {ten_rise} 0 {ten_rise+100p} {vdd} {ten_fall} {vdd} {ten_fall+100p} 0)
Ren en_src en 1k
Rbias_ok bias_ok vdd 1k
Rspeed speed vdd 1k

Xctl vdd 0 clk en bias_ok speed sel_a sel_b run_a run_b valid controller_cosim
Cvalid valid 0 10f

Xphase_a vdd_a 0 clk sel_a run_a phi1_a phi1e_a phi2_a s1_a phase_gen
Xphase_b vdd 0 clk sel_b run_b phi1_b phi1e_b phi2_b s1_b phase_gen

* switch gates, 100 fF an output plus 10 fF of wire
Cphi1_a phi1_a 0 110f
Cphi1e_a phi1e_a 0 110f
Cphi2_a phi2_a 0 110f
Cs1_a s1_a 0 110f
Cphi1_b phi1_b 0 110f
Cphi1e_b phi1e_b 0 110f
Cphi2_b phi2_b 0 110f
Cs1_b s1_b 0 110f

.save v(vdd) v(clk) v(run_a) i(Vdd_a)
+ v(phi1_a) v(phi1e_a) v(phi2_a) v(s1_a) v(phi1_b) v(phi1e_b) v(phi2_b) v(s1_b)
+ v(xphase_a.track_n) v(xphase_a.request_n) v(xphase_a.phi2_n) v(xphase_a.phi1_n) v(xphase_a.phi1_copy)

.control
tran 20p 1100n 0 50p
let vh = v(vdd)[0] / 2

* edges of channel A while it runs, past the first 300 ns of running
meas tran t_run_rise when v(run_a)=$&vh rise=1
meas tran t_run_fall when v(run_a)=$&vh fall=1
let t_start = t_run_rise + 300n
meas tran t_phi1e_fall when v(phi1e_a)=$&vh fall=1 td=$&t_start
let t_look = t_phi1e_fall - 2n
meas tran t_clk_fall when v(clk)=$&vh fall=1 td=$&t_look
meas tran t_phi1_fall when v(phi1_a)=$&vh fall=1 td=$&t_phi1e_fall
meas tran t_phi2_rise when v(phi2_a)=$&vh rise=1 td=$&t_phi1_fall
meas tran t_phi2_fall when v(phi2_a)=$&vh fall=1 td=$&t_phi2_rise
meas tran t_phi1e_rise when v(phi1e_a)=$&vh rise=1 td=$&t_phi2_fall
meas tran t_phi1_rise when v(phi1_a)=$&vh rise=1 td=$&t_phi2_fall
meas tran t_phi1e_end when v(phi1e_a)=$&vh fall=1 td=$&t_phi1e_rise
meas tran t_phi1_end when v(phi1_a)=$&vh fall=1 td=$&t_phi1e_end

let nonoverlap_rise_ps = (t_phi1_rise - t_phi2_fall) * 1e12
let nonoverlap_early_ps = (t_phi1e_rise - t_phi2_fall) * 1e12
let nonoverlap_fall_ps = (t_phi2_rise - t_phi1_fall) * 1e12
let phi1e_lead_ps = (t_phi1_fall - t_phi1e_fall) * 1e12
let sample_delay_ps = (t_phi1e_fall - t_clk_fall) * 1e12
let track_ns = (t_phi1e_end - t_phi1e_rise) * 1e9
let reset_ns = (t_phi1_end - t_phi1_rise) * 1e9

* supply of channel A's phase generator over eight running periods
let t_end = t_start + 8 * 25n
meas tran i_avg avg i(Vdd_a) from=$&t_start to=$&t_end
let current_ua = -i_avg * 1e6

* Idle edges: threshold crossings on every switch gate of both channels
* while run is low and clk runs, before run rises and after it falls.
let idle = (time lt (t_run_rise - 1n)) + (time gt (t_run_fall + 5n))
let points = length(time)
let last = points - 1
let before = points - 2
let idle_edges = 0
foreach node phi1_a phi1e_a phi2_a s1_a phi1_b phi1e_b phi2_b s1_b
  let level = v($node) gt vh
  let step = abs(level[1,$&last] - level[0,$&before]) * idle[1,$&last]
  let idle_edges = idle_edges + mean(step) * length(step)
end
let idle_internal_edges = 0
foreach node xphase_a.track_n xphase_a.request_n xphase_a.phi2_n xphase_a.phi1_n xphase_a.phi1_copy
  let level = v($node) gt vh
  let step = abs(level[1,$&last] - level[0,$&before]) * idle[1,$&last]
  let idle_internal_edges = idle_internal_edges + mean(step) * length(step)
end

echo "nonoverlap_rise_ps = $&nonoverlap_rise_ps"
echo "nonoverlap_early_ps = $&nonoverlap_early_ps"
echo "nonoverlap_fall_ps = $&nonoverlap_fall_ps"
echo "phi1e_lead_ps = $&phi1e_lead_ps"
echo "sample_delay_ps = $&sample_delay_ps"
echo "track_ns = $&track_ns"
echo "reset_ns = $&reset_ns"
echo "idle_edges = $&idle_edges"
echo "idle_internal_edges = $&idle_internal_edges"
echo "current_ua = $&current_ua"
rusage time
.endc
.end
