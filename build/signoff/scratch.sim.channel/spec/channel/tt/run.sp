* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1 
.temp 27
.param vdd=1.8
.include cells.spice
.param ileak = 0
.param qsig  = 4f
.param tsig  = 1u
.param signal_ac = 0
.param code3 = 1  code2 = 0  code1 = 0  code0 = 0
.param ramp_start = {vdd}
.param ramp_share = {ramp_start/vdd}
vsupply  vdd_source  0    pwl(0 {ramp_start} 10u {vdd})
rsupply  vdd_source  vdd  1
iref     vdd         iref pwl(0 {10u*ramp_share} 10u 10u)
rrefout  vdd         iref 100meg
vcode3  code3_source  0  pwl(0 {code3*ramp_start} 10u {code3*vdd})
vcode2  code2_source  0  pwl(0 {code2*ramp_start} 10u {code2*vdd})
vcode1  code1_source  0  pwl(0 {code1*ramp_start} 10u {code1*vdd})
vcode0  code0_source  0  pwl(0 {code0*ramp_start} 10u {code0*vdd})
rcode3  code3_source  trim3  1k
rcode2  code2_source  trim2  1k
rcode1  code1_source  trim1  1k
rcode0  code0_source  trim0  1k
csensor  in  0   3p
ileak    0   in  {ileak}
isignal  0   in  pwl(0 0 {tsig} 0 {tsig+0.5n} {qsig/5n} {tsig+5n} {qsig/5n} {tsig+5.5n} 0) ac {signal_ac}
.param rshot = {2*1.380649e-23*300.15/(1.602176634e-19*max(ileak,1e-15))}
rshot    shot_node  0  {rshot}  temp=27
vshot    shot_node  0  0
fshot    0  in  vshot  1
xswn   shout  vdd  hold  0    sky130_fd_pr__nfet_01v8  w=10  l=0.15  nf=2  ad=2.17  as=2.17  pd=15.9  ps=15.9
xswp   shout  0    hold  vdd  sky130_fd_pr__pfet_01v8  w=20  l=0.15  nf=4  ad=3.62  as=3.62  pd=26.4  ps=26.4
xhold  hold   0    sky130_fd_pr__cap_mim_m3_1  w=22.2  l=22.2
.subckt nukar_front in out sum vref vdd vss vbn vbnc vbp
xcsa  in   out  vdd   vss  vbn  vbnc  vbp       nukar_csa
xfb   in   out  vref  vg   vdd  vss   vbn       nukar_feedback
xpz   out  sum  vg                              nukar_pz
cwin   in   vss  30f
cwout  out  vss  25f
cwsum  sum  vss  15f
cwvg   vg   vss  10f
.ends nukar_front
.subckt nukar_shaper in sum shout trim3 trim2 trim1 trim0 vdd vss vbn
xota1   in    sum   v1     vdd  vss  vbn                          nukar_ota1
xfb1    v1    sum   in     vrep  trim3  trim2  trim1  trim0        trimb3  trimb2  trimb1  trimb0  vdd  vss                  nukar_shaper_feedback
xpole   v1    pa    trim3  trim2  trim1  trim0        trimb3  trimb2  trimb1  trimb0  vdd  vss                  nukar_shaper_pole
xst2    pa    inn   shout  vr2  vrep  trim3  trim2  trim1  trim0        trimb3  trimb2  trimb1  trimb0  vdd  vss                  nukar_shaper_output
xota2   vr2   inn   shout  vdd  vss  vbn                          nukar_ota2
xi3     trim3  trimb3  vdd  vss  nukar_trim_inverter
xi2     trim2  trimb2  vdd  vss  nukar_trim_inverter
xi1     trim1  trimb1  vdd  vss  nukar_trim_inverter
xi0     trim0  trimb0  vdd  vss  nukar_trim_inverter
cwv1    v1     vss  10f
cwpa    pa     vss  4f
cwout   shout  vss  30f
.ends nukar_shaper
.subckt nukar_shaper_feedback v1 sum in vrep trim3 trim2 trim1 trim0  trimb3 trimb2 trimb1 trimb0 vdd vss
xr1v   v1    tap   vss  sky130_fd_pr__res_high_po   w=0.35  l=104.41
xr1f   tap   r1n4  vss  sky130_fd_pr__res_high_po   w=0.35  l=178.21
xr1s3  r1n4  r1n3  vss  sky130_fd_pr__res_high_po   w=0.35  l=30.65
xr1s2  r1n3  r1n2  vss  sky130_fd_pr__res_high_po   w=0.35  l=14.84
xr1s1  r1n2  r1n1  vss  sky130_fd_pr__res_high_po   w=0.35  l=6.94
xr1s0  r1n1  sum   vss  sky130_fd_pr__res_high_po   w=0.35  l=2.99
xt1s3  r1n4  r1n3  trim3  trimb3  vdd  vss  nukar_trim_switch
xt1s2  r1n3  r1n2  trim2  trimb2  vdd  vss  nukar_trim_switch
xt1s1  r1n2  r1n1  trim1  trimb1  vdd  vss  nukar_trim_switch
xt1s0  r1n1  sum   trim0  trimb0  vdd  vss  nukar_trim_switch
xc1v   cm1   v1    cm1  vss  sky130_fd_pr__nfet_01v8_lvt  w=2.72  l=2.72  ad=0.789  as=0.789  pd=6.02  ps=6.02
xc1s   cm1   sum   cm1  vss  sky130_fd_pr__nfet_01v8_lvt  w=2.72  l=2.72  ad=0.789  as=0.789  pd=6.02  ps=6.02
xcm1   cm1   cm1   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xmls   lsd   in    lss  lss  sky130_fd_pr__nfet_01v8      w=1     l=8         ad=0.29   as=0.29   pd=2.58  ps=2.58
xra    lss   vss   vss  sky130_fd_pr__res_high_po   w=0.35  l=104.41
xmld   lsd   lsd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=2   nf=2  ad=1.74   as=1.74   pd=12.9  ps=12.9
xmlo   tap   lsd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=8     l=2   nf=2  ad=1.74   as=1.74   pd=12.9  ps=12.9
xmlr   vrep  lsd   vdd  vdd  sky130_fd_pr__pfet_01v8_lvt  w=4     l=2         ad=1.16   as=1.16   pd=8.58  ps=8.58
xmrd   vrep  vrep  vss  vss  sky130_fd_pr__nfet_01v8      w=0.59  l=8         ad=0.171  as=0.171  pd=1.76  ps=1.76
xmsk   v1    vsk   vss  vss  sky130_fd_pr__nfet_01v8      w=1     l=6.8       ad=0.29   as=0.29   pd=2.58  ps=2.58
xrsk   vrep  vsk   vss  sky130_fd_pr__res_high_po   w=0.35  l=500.89
xcsk   vss   vsk   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=25    l=20  nf=5  ad=4.35   as=4.35   pd=31.7  ps=31.7
.ends nukar_shaper_feedback
.subckt nukar_shaper_pole a b trim3 trim2 trim1 trim0  trimb3 trimb2 trimb1 trimb0 vdd vss
xr     a     n4    vss  sky130_fd_pr__res_high_po   w=0.35  l=54.14
xrs3   n4    n3    vss  sky130_fd_pr__res_high_po   w=0.35  l=5.16
xrs2   n3    n2    vss  sky130_fd_pr__res_high_po   w=0.35  l=2.10
xrs1   n2    n1    vss  sky130_fd_pr__res_high_po   w=0.35  l=0.57
xrs0   n1    b     vss  sky130_fd_pr__res_high_po   w=0.35  l=-0.20
xts3   n4    n3    trim3  trimb3  vdd  vss  nukar_trim_switch
xts2   n3    n2    trim2  trimb2  vdd  vss  nukar_trim_switch
xts1   n2    n1    trim1  trimb1  vdd  vss  nukar_trim_switch
xts0   n1    b     trim0  trimb0  vdd  vss  nukar_trim_switch
xc     vss   b     vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=3.95  l=3.95  ad=1.15  as=1.15  pd=8.48  ps=8.48
.ends nukar_shaper_pole
.subckt nukar_shaper_output pa inn shout vr2 vrep trim3 trim2 trim1 trim0  trimb3 trimb2 trimb1 trimb0 vdd vss
xr4    pa    r4n4  vss  sky130_fd_pr__res_high_po   w=0.35  l=54.14
xr4s3  r4n4  r4n3  vss  sky130_fd_pr__res_high_po   w=0.35  l=5.16
xr4s2  r4n3  r4n2  vss  sky130_fd_pr__res_high_po   w=0.35  l=2.10
xr4s1  r4n2  r4n1  vss  sky130_fd_pr__res_high_po   w=0.35  l=0.57
xr4s0  r4n1  inn   vss  sky130_fd_pr__res_high_po   w=0.35  l=-0.20
xt4s3  r4n4  r4n3  trim3  trimb3  vdd  vss  nukar_trim_switch
xt4s2  r4n3  r4n2  trim2  trimb2  vdd  vss  nukar_trim_switch
xt4s1  r4n2  r4n1  trim1  trimb1  vdd  vss  nukar_trim_switch
xt4s0  r4n1  inn   trim0  trimb0  vdd  vss  nukar_trim_switch
xr5    shout r5n4  vss  sky130_fd_pr__res_high_po   w=0.35  l=221.26
xr5s3  r5n4  r5n3  vss  sky130_fd_pr__res_high_po   w=0.35  l=23.73
xr5s2  r5n3  r5n2  vss  sky130_fd_pr__res_high_po   w=0.35  l=11.38
xr5s1  r5n2  r5n1  vss  sky130_fd_pr__res_high_po   w=0.35  l=5.21
xr5s0  r5n1  inn   vss  sky130_fd_pr__res_high_po   w=0.35  l=2.12
xt5s3  r5n4  r5n3  trim3  trimb3  vdd  vss  nukar_trim_switch
xt5s2  r5n3  r5n2  trim2  trimb2  vdd  vss  nukar_trim_switch
xt5s1  r5n2  r5n1  trim1  trimb1  vdd  vss  nukar_trim_switch
xt5s0  r5n1  inn   trim0  trimb0  vdd  vss  nukar_trim_switch
xc5o   cm5   shout  cm5  vss  sky130_fd_pr__nfet_01v8_lvt  w=3.60  l=3.60  ad=1.04  as=1.04  pd=7.78  ps=7.78
xc5i   cm5   inn    cm5  vss  sky130_fd_pr__nfet_01v8_lvt  w=3.60  l=3.60  ad=1.04  as=1.04  pd=7.78  ps=7.78
xcm5   cm5   cm5    vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.5  ad=0.29   as=0.29   pd=2.58  ps=2.58
xrt    vdd   vr2   vss  sky130_fd_pr__res_high_po   w=0.35  l=2407.95
xrb    vr2   vrep  vss  sky130_fd_pr__res_high_po   w=0.35  l=661.49
xcr    vss   vr2   vss  vss  sky130_fd_pr__nfet_01v8_lvt  w=15.5  l=15.5  ad=4.5  as=4.5  pd=31.6  ps=31.6
.ends nukar_shaper_output
.subckt nukar_trim_switch a b bit bitb vdd vss
xn  a  bitb  b  vss  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xp  a  bit   b  vdd  sky130_fd_pr__pfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58  ps=8.58
.ends nukar_trim_switch
.subckt nukar_trim_inverter a y vdd vss
xn  y  a  vss  vss  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.122  as=0.122  pd=1.42  ps=1.42
xp  y  a  vdd  vdd  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.244  as=0.244  pd=2.26  ps=2.26
.ends nukar_trim_inverter
.subckt nukar_channel in shout iref trim3 trim2 trim1 trim0 vdd vss
xbias    iref  vdd   vss   vbn   vbnc   vbp    vref                      nukar_bias
xfront   in    out   sum   vref  vdd    vss    vbn    vbnc   vbp         nukar_front
xshaper  in    sum   shout trim3 trim2  trim1  trim0  vdd    vss  vbn    nukar_shaper
.ends nukar_channel
xchannel  in  shout  iref  trim3  trim2  trim1  trim0  vdd  0  nukar_channel
.control
set num_threads=1
save v(shout) v(in)
tran 0.1n 1.6u 0 0.2n
meas tran base_v  avg v(shout) from=0.9u to=1u
meas tran peak_v  min v(shout) from=1u to=1.3u
meas tran tmax_s  min_at v(shout) from=1u to=1.3u
let pulse_mv = (base_v - peak_v)*1000
let tpeak_ns = (tmax_s - 1.00275u)*1e9
print pulse_mv tpeak_ns
.endc
.param vdd=1.8
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
