* dsadc controller with the offset bench's search

.subckt offset_search clk rst_n mode cmp az phi_rst phi_in phi_ref sel64 cmp_en
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 busy eoc phi_az
+ trim_plate0 trim_plate1 trim_plate2 trim_plate3 trim_plate4 trim_plate5
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 start done
+ word0 word1 word2 word3 word4 word5 word6 word7 word8 vddd

* Convert the inputs
ain [clk rst_n mode cmp az] [dclk drst_n dmode dcmp daz] search_in
.model search_in adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
+ rise_delay=1p fall_delay=1p

* Run the controller and the search in Icarus
* The controller drives START from the search inside the image, so the deck has no START source.
asearch [dclk drst_n dmode dcmp daz]
+ [dphi_rst dphi_in dphi_ref dsel64 dcmp_en dcode0 dcode1 dcode2 dcode3 dcode4
+ dcode5 dcode6 dcode7 dcode8 dcode9 dbusy deoc dphi_az
+ dtrim_plate0 dtrim_plate1 dtrim_plate2 dtrim_plate3 dtrim_plate4 dtrim_plate5
+ dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 dtrim6 dstart ddone
+ dword0 dword1 dword2 dword3 dword4 dword5 dword6 dword7 dword8] search_vvp
.model search_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bisect.vvp"]
+ delay=100p

* Drive the controller's outputs
aout [dphi_rst dphi_in dphi_ref dsel64 dcmp_en dcode0 dcode1 dcode2 dcode3 dcode4
+ dcode5 dcode6 dcode7 dcode8 dcode9 dbusy deoc dphi_az
+ dtrim_plate0 dtrim_plate1 dtrim_plate2 dtrim_plate3 dtrim_plate4 dtrim_plate5
+ dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 dtrim6 dstart ddone]
+ [phi_rst phi_in phi_ref sel64 cmp_en code0 code1 code2 code3 code4
+ code5 code6 code7 code8 code9 busy eoc phi_az
+ trim_plate0 trim_plate1 trim_plate2 trim_plate3 trim_plate4 trim_plate5
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 start done] search_out
.model search_out dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ input_load=1f t_rise=1n t_fall=1n

* Give the word in 0 and 1 V levels
aword [dword0 dword1 dword2 dword3 dword4 dword5 dword6 dword7 dword8]
+ [word0 word1 word2 word3 word4 word5 word6 word7 word8] search_word
.model search_word dac_bridge out_low=0 out_high=1 out_undef=0.5
+ input_load=1f t_rise=1n t_fall=1n

.ends
