* Comparator parameters for the real-number model

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Supply every copy from one source
* Each copy below is held in one state of the evaluation, with its Di nodes
* or outputs forced through zero-impedance sources placed on its inner nets.
vsup VIN 0 {vdd}
vclk CLK 0 {vdd}
vref INP 0 1.4

* Load every copy's outputs with a timer, the comparator's next stage
ven EN 0 0

* Preamplifier current and gain: Di held at VIN, INM moved in ac
vinm_a INM_A 0 dc 1.4 ac 1
xa CLK INP INM_A OUTP_A OUTM_A VIN 0 comparator
xta OUTP_A OUTM_A EN clk_a up_a ctl_a rst_a VIN 0 timer
vdp_a xa.di_p 0 {vdd}
vdm_a xa.di_m 0 {vdd}

* Di capacitance and pull-down gain: Di moved in ac, outputs held at rest
vdp_b xb.di_p 0 dc {vdd} ac 1
vdm_b xb.di_m 0 {vdd}
xb CLK INP INP OUTP_B OUTM_B VIN 0 comparator
xtb OUTP_B OUTM_B EN clk_b up_b ctl_b rst_b VIN 0 timer
vop_b OUTP_B 0 0
vom_b OUTM_B 0 0

* Latch current into the outputs with the Di pull-downs off
vdp_c xc.di_p 0 0
vdm_c xc.di_m 0 0
xc CLK INP INP OUTP_C OUTM_C VIN 0 comparator
xtc OUTP_C OUTM_C EN clk_c up_c ctl_c rst_c VIN 0 timer
vop_c OUTP_C 0 0
vom_c OUTM_C 0 0

* Balanced level: Di pull-downs off, outputs joined
vdp_d xd.di_p 0 0
vdm_d xd.di_m 0 0
xd CLK INP INP OUTP_D OUTM_D VIN 0 comparator
xtd OUTP_D OUTM_D EN clk_d up_d ctl_d rst_d VIN 0 timer
rjoin_d OUTP_D OUTM_D 1

* Latch gain and output capacitance about the balanced level, differential ac
vdp_e xe.di_p 0 0
vdm_e xe.di_m 0 0
xe CLK INP INP OUTP_E OUTM_E VIN 0 comparator
xte OUTP_E OUTM_E EN clk_e up_e ctl_e rst_e VIN 0 timer
vop_e OUTP_E 0 dc 0 ac 0.5
vom_e OUTM_E 0 dc 0 ac 0.5 180

* Completion threshold: one output swept, the other at 0
vlog_p LOG_P 0 0
xtf LOG_P 0 EN clk_f up_f ctl_f rst_f VIN 0 timer

* Latch NMOS threshold at the balanced level, as drawn
vvt_g VT_G 0 0.5
xvt VT_G VT_G 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
set num_threads=1

* Find the rest level of the outputs with Di at VIN
op
let vo_rest = v(OUTP_A)
let vbal = v(OUTP_D)
let i_m23 = -i(vdp_a)*1e6
let supply = v(VIN)
let half = supply/2
set supply_v = "$&supply"
set half_v = "$&half"
echo "vo_rest_v = $&vo_rest"
echo "vbal_v = $&vbal"
echo "i_m23_ua = $&i_m23"
if vo_rest < 0
  echo "ERROR: output rest level not read"
  quit 1
end

* Hold the outputs there and read the latch's current into them
alter vop_b dc = $&vo_rest
alter vom_b dc = $&vo_rest
alter vop_c dc = $&vo_rest
alter vom_c dc = $&vo_rest
alter vop_e dc = $&vbal
alter vom_e dc = $&vbal
alter vvt_g dc = $&vbal
op
let i_m1011 = i(vop_c)*1e6
let vthn = @m.xvt.msky130_fd_pr__nfet_01v8_lvt[vth]
echo "i_m1011_ua = $&i_m1011"
echo "v_thn_v = $&vthn"

* Read the gains at 1 MHz
ac lin 1 1meg 1meg
let gm_m23 = abs(real(i(vdm_a) - i(vdp_a)))*1e6
let gm_m67 = abs(real(i(vop_b)))*1e6
let gm_latch = 2*real(i(vop_e))*1e6
echo "gm_m23_us = $&gm_m23"
echo "gm_m67_us = $&gm_m67"
echo "gm_latch_us = $&gm_latch"

* Read the capacitances at 100 MHz
ac lin 1 100meg 100meg
let w = 2*pi*1e8
let c_d = -imag(i(vdp_b))/w*1e15
let c_load = -2*imag(i(vop_e))/w*1e15
echo "c_d_ff = $&c_d"
echo "c_load_ff = $&c_load"

* Sweep one output into the completion NOR
* A 20 mV sweep finds the fall, a 1 mV sweep 25 mV either side reads it;
* every point solves the whole deck, so the fine steps cover only that span.
dc vlog_p 0 $supply_v 20m
let v_coarse = -1
meas dc v_coarse when v(xtf.done_n)=$half_v fall=1
if v_coarse < 0
  echo "ERROR: the completion NOR never fell on the coarse sweep"
  quit 1
end
let v_from = v_coarse - 25m
let v_to = v_coarse + 25m
dc vlog_p $&v_from $&v_to 1m
meas dc v_logic when v(xtf.done_n)=$half_v fall=1
echo "v_logic_v = $&v_logic"
.endc

.end
