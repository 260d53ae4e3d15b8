measure test: one point 2 mV off a 20 mV/fC line
* ============================================================================
* measure_fit.sp  --  least-squares residual, error at 8 fC and then at 1 fC
* ============================================================================
* expect inl_pct 0.43722 0.0005
* expect inl_pct 0.37455 0.0005

vdummy node 0 1
rdummy node 0 1k

.control
op
compose charge values 0.5 1 2 4 8 12 16 20
compose height values 10 20 40 80 162 240 320 400
.endc
.include benches/measure/fit.ctl
.control
print inl_pct
compose charge values 0.5 1 2 4 8 12 16 20
compose height values 10 22 40 80 160 240 320 400
.endc
.include benches/measure/fit.ctl
.control
print inl_pct
.endc
.end
