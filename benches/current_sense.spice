* Current sense for noise analysis
.subckt current_sense P N SENSE
* zero-volt sense source; the CCVS turns its current into volts at 1 V/A and adds no noise
VS P N 0
HS SENSE 0 VS 1
.ends current_sense
