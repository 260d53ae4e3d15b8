* nukar_front, extracted by Magic
.subckt nukar_front in out fbout sum vref vdd vss vbn vbs vbnc vbp
X3 xcsa_fold in vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.6
X7 vss xcsa_sn vss sky130_fd_pr__res_high_po_0p35 l=59.26
X12 out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4
X4 fbout vg sum sum sky130_fd_pr__pfet_01v8_lvt w=0.84 l=8
Cw0 fbout in 1.0e-14
.ends nukar_front
.subckt nukar_bias iref vdd vss vbn vbs vbnc vbp vref
X3 vref vref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.65
.ends nukar_bias
