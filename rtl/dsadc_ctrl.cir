* dsadc controller co-simulation

.subckt dsadc_ctrl clk rst_n start mode cmp phi_rst phi_in phi_ref sel64 cmp_en
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 busy eoc az phi_az
+ trim_plate0 trim_plate1 trim_plate2 trim_plate3 trim_plate4 trim_plate5
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 vddd

* Convert the inputs
* The bridges take their levels from the parameter vddd, because an XSPICE
* bridge cannot follow a node, so the vddd pin only joins the supply net.
* The input delays are the smallest the model accepts, so that CLK and cmp
* reach the controller with their own timing.
ain [clk rst_n start mode cmp az] [dclk drst_n dstart dmode dcmp daz] ctrl_in
.model ctrl_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
+ rise_delay=1p fall_delay=1p

* Run the controller in Icarus
* sim_args needs an absolute path, because every run has its own folder.
* signoff replaces $ROOT with the project root, also in included files.
* Replace it yourself when you run a deck by hand, and keep the path in
* lower case, because ngspice lowers the case of sim_args.
actrl [dclk drst_n dstart dmode dcmp daz]
+ [dphi_rst dphi_in dphi_ref dsel64 dcmp_en dcode0 dcode1 dcode2 dcode3 dcode4
+ dcode5 dcode6 dcode7 dcode8 dcode9 dbusy deoc dphi_az
+ dtrim_plate0 dtrim_plate1 dtrim_plate2 dtrim_plate3 dtrim_plate4 dtrim_plate5
+ dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 dtrim6] ctrl_vvp
.model ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dsadc_ctrl.vvp"]
+ delay=100p

* Drive the outputs
aout [dphi_rst dphi_in dphi_ref dsel64 dcmp_en dcode0 dcode1 dcode2 dcode3 dcode4
+ dcode5 dcode6 dcode7 dcode8 dcode9 dbusy deoc dphi_az
+ dtrim_plate0 dtrim_plate1 dtrim_plate2 dtrim_plate3 dtrim_plate4 dtrim_plate5
+ dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 dtrim6]
+ [phi_rst phi_in phi_ref sel64 cmp_en code0 code1 code2 code3 code4
+ code5 code6 code7 code8 code9 busy eoc phi_az
+ trim_plate0 trim_plate1 trim_plate2 trim_plate3 trim_plate4 trim_plate5
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6] ctrl_out
.model ctrl_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ input_load=1f t_rise=1n t_fall=1n

.ends
