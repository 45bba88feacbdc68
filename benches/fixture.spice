* front end on its detector
.include ../cells/afe.spice

xafe vdd 0 in test out hg pzc3 pzc2 pzc1 pzc0 peak1 peak0 afe

* detector, test input, digital inputs and load, shared with the model
.include detector.spice
