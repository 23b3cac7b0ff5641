# dsadc LEF abstract
gds read dsadc.gds
load dsadc

# turn the pin labels into ports, so that the abstract has its pins
select top cell
port makeall

# give each port its use and direction
foreach {name use class} {
  vdda power inout  vssa ground inout
  vin analog input  vrefn analog input  agnd analog input
  phi_in signal input  phi_ref signal input  phi_rst signal input  sel64 signal input
  cmp_en signal input  clk clock input  cmp signal output
} {
  port $name use $use
  port $name class $class
}
lef write dsadc.lef -hide
quit -noprompt
