* Loop timing parameters for the real-number model

* Solve with ngspice's KLU sparse solver: the same equations, solved faster
* than by its default solver on a deck of this size.
.option klu

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* Supply, reference and enable
vin vin_src 0 {vdd}
rin vin_src VIN 0.5
vref ref_src 0 1.4
rref ref_src INP 5k
ven en_src 0 pwl(0 0 2n 0 2.1n {vdd})
xen_drv en_src 0 0 VIN VIN en_b sky130_fd_sc_hd__inv_1
xen_buf en_b 0 0 VIN VIN EN sky130_fd_sc_hd__inv_1

* Drive VOUT onto 300 pF
* 1 mV above, 1 mV below, 20 mV above and 20 mV below VREF, 40 ns each
vlevel level 0 pwl(0 1.401 40n 1.401 41n 1.399 80n 1.399 81n 1.42 120n 1.42 121n 1.38 160n 1.38)
rlevel level INM 20
cout INM 0 300p

* Close the comparator and the timer
xcmp CLK INP INM OUTP OUTM VIN 0 comparator
xtimer OUTP OUTM EN CLK UP CLK_CTL RST_N VIN 0 timer

* Load the timer's outputs with their next stages
* UP drives the driver row's proportional inverter and the controller
* (80 fF), CLK_CTL 46 fF and RST_N 140 fF.
cup UP 0 80f
cctl CLK_CTL 0 46f
crst RST_N 0 140f

* Time out a second timer whose outputs never decide
* As the timer bench: the outputs sit at the metastable level while CLK is
* high and are pulled to 0 once it falls.
vmeta meta_src 0 {0.36*vdd}
rop meta_src TO_P 5k
rom meta_src TO_M 5k
xto_clk TO_CLK 0 0 VIN VIN to_clk_b sky130_fd_sc_hd__inv_4
xto_rp TO_P to_clk_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xto_rm TO_M to_clk_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cto_p TO_P 0 5f
cto_m TO_M 0 5f
xto TO_P TO_M EN TO_CLK TO_UP TO_CTL TO_RST VIN 0 timer
cto_up TO_UP 0 80f
cto_ctl TO_CTL 0 46f
cto_rst TO_RST 0 140f

.control
set num_threads=1
save v(VIN) v(INM) v(INP) v(CLK) v(OUTP) v(OUTM) v(xtimer.done_n) v(xtimer.gok) v(UP) v(CLK_CTL) v(TO_CLK)
tran 5p 160n 0 10p
let vin = v(VIN)
let inm = v(INM)
let inp = v(INP)
let clk = v(CLK)
let outp = v(OUTP)
let outm = v(OUTM)
let done_n = v(xtimer.done_n)
let gok = v(xtimer.gok)
let up = v(UP)
let clk_ctl = v(CLK_CTL)
let to_clk = v(TO_CLK)
set wr_singlescale
set wr_vecnames
wrdata timing.txt vin inm inp clk outp outm done_n gok up clk_ctl to_clk
.endc

.end
