* run at ff, 1.9 V, 70 C, res low, cap low
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.option seed=1 
.temp 70
.param vdd=1.9
.include cells.spice
.subckt nukar_front in out sum vref vdd vss vbn vbnc vbp
xcsa  in   out  vdd   vss  vbn  vbnc  vbp       nukar_csa
xfb   in   out  vref  vg   vdd  vss   vbn       nukar_feedback
xpz   out  sum  vg                              nukar_pz
cwin   in   vss  30f
cwout  out  vss  25f
cwsum  sum  vss  15f
cwvg   vg   vss  10f
.ends nukar_front
vdd vdd 0 {vdd}
iref vdd ibias 10u
xb ibias vdd 0 vbn vbnc vbp vref nukar_bias
csens in 0 3p
ileak 0 in {ileak}
.param ileak=0
isig 0 in pwl(0 0 100n 0 100.5n 0.8u 105n 0.8u 105.5n 0)
xf in out sum vref vdd 0 vbn vbnc vbp nukar_front
esum sumh 0 in 0 1
vsum sumh sum 0
.control
set num_threads=1
op
let vin=v(in)
let vrefv=v(vref)
let vgv=v(xf.vg)
let outv=v(out)
let fold=v(xf.xcsa.fold)
print vin vrefv vgv outv fold
let gm1=@m.xf.xcsa.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let id1=@m.xf.xcsa.xm1.msky130_fd_pr__pfet_01v8_lvt[id]
let gmn=@m.xf.xcsa.xmn.msky130_fd_pr__nfet_01v8[gm]
let idn=@m.xf.xcsa.xmn.msky130_fd_pr__nfet_01v8[id]
let gdsp=@m.xf.xcsa.xmp.msky130_fd_pr__pfet_01v8_lvt[gds]
let vdsatp=@m.xf.xcsa.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let idr=@m.xb.xmr.msky130_fd_pr__pfet_01v8_lvt[id]
let ims=@m.xf.xfb.xms.msky130_fd_pr__nfet_01v8[id]
let vbnv=v(vbn)
let vbncv=v(vbnc)
print gm1 id1 gmn idn gdsp vdsatp idr ims vbnv vbncv
alter ileak dc=100n
op
let vsd100=v(in)-v(out)
print vsd100
alter ileak dc=0
tran 0.1n 2u
meas tran outmin min v(out) from=100n to=400n
meas tran out0 find v(out) at=99n
let step=out0-outmin
print step
meas tran qsum integ i(vsum) from=95n to=1.9u
print qsum
.endc
.param vdd=1.9
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.param signoff_spare0=0 signoff_spare1=0 signoff_spare2=0 signoff_spare3=0 signoff_spare4=0 signoff_spare5=0 signoff_spare6=0 signoff_spare7=0 signoff_spare8=0 signoff_spare9=0 signoff_spare10=0 signoff_spare11=0 signoff_spare12=0 signoff_spare13=0 signoff_spare14=0 signoff_spare15=0 signoff_spare16=0 signoff_spare17=0 signoff_spare18=0 signoff_spare19=0 signoff_spare20=0 signoff_spare21=0 signoff_spare22=0 signoff_spare23=0 signoff_spare24=0 signoff_spare25=0 signoff_spare26=0 signoff_spare27=0 signoff_spare28=0 signoff_spare29=0 signoff_spare30=0 signoff_spare31=0 signoff_spare32=0 signoff_spare33=0 signoff_spare34=0 signoff_spare35=0 signoff_spare36=0 signoff_spare37=0 signoff_spare38=0 signoff_spare39=0 signoff_spare40=0 signoff_spare41=0 signoff_spare42=0 signoff_spare43=0 signoff_spare44=0 signoff_spare45=0 signoff_spare46=0 signoff_spare47=0 signoff_spare48=0 signoff_spare49=0 signoff_spare50=0 signoff_spare51=0 signoff_spare52=0 signoff_spare53=0 signoff_spare54=0 signoff_spare55=0 signoff_spare56=0 signoff_spare57=0 signoff_spare58=0 signoff_spare59=0 signoff_spare60=0 signoff_spare61=0 signoff_spare62=0 signoff_spare63=0 signoff_spare64=0 signoff_spare65=0 signoff_spare66=0 signoff_spare67=0 signoff_spare68=0 signoff_spare69=0 signoff_spare70=0 signoff_spare71=0 signoff_spare72=0 signoff_spare73=0 signoff_spare74=0 signoff_spare75=0 signoff_spare76=0 signoff_spare77=0 signoff_spare78=0 signoff_spare79=0 signoff_spare80=0 signoff_spare81=0 signoff_spare82=0 signoff_spare83=0 signoff_spare84=0 signoff_spare85=0 signoff_spare86=0 signoff_spare87=0 signoff_spare88=0 signoff_spare89=0 signoff_spare90=0 signoff_spare91=0 signoff_spare92=0 signoff_spare93=0 signoff_spare94=0 signoff_spare95=0 signoff_spare96=0 signoff_spare97=0 signoff_spare98=0 signoff_spare99=0
.end
