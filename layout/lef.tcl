# dsadc LEF abstract
gds read dsadc.gds
load dsadc

# turn the pin labels into ports, so that the abstract has its pins
select top cell
port makeall
lef write dsadc.lef -hide
quit -noprompt
