* ============================================================================
* headroom_devices.ctl  --  devices of each headroom group
* ============================================================================
* Written by tools/headroom_devices.py from cells/*.spice. Do not edit.
* Groups: 0 csa, 1 replica, 2 ota1, 3 ota2, 4 level_shift, 5 bias

.control
set headroom_devices = (
+ m.xcsa.xm1.msky130_fd_pr__pfet_01v8_lvt
+ m.xcsa.xmn.msky130_fd_pr__nfet_01v8
+ m.xcsa.xmc.msky130_fd_pr__nfet_01v8_lvt
+ m.xcsa.xmp.msky130_fd_pr__pfet_01v8_lvt
+ m.xfb.xmr.msky130_fd_pr__pfet_01v8_lvt
+ m.xfb.xmsa.msky130_fd_pr__nfet_01v8
+ m.xfb.xmpa.msky130_fd_pr__pfet_01v8_lvt
+ m.xfb.xmpb.msky130_fd_pr__pfet_01v8_lvt
+ m.xfb.xmnw.msky130_fd_pr__nfet_01v8
+ m.xfb.xms.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota1.xm1.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota1.xm2.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota1.xm3.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota1.xm4.msky130_fd_pr__pfet_01v8
+ m.xshaper.xota1.xm5.msky130_fd_pr__pfet_01v8
+ m.xshaper.xota1.xm6.msky130_fd_pr__pfet_01v8
+ m.xshaper.xota1.xm7.msky130_fd_pr__pfet_01v8
+ m.xshaper.xota1.xm8.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota1.xm9.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota1.xm10.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota1.xm11.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota1.xm12.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota1.xm13.msky130_fd_pr__pfet_01v8
+ m.xshaper.xota1.xm18.msky130_fd_pr__pfet_01v8
+ m.xshaper.xota1.xm16.msky130_fd_pr__pfet_01v8
+ m.xshaper.xota1.xm17.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota1.xm14.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota1.xm15.msky130_fd_pr__pfet_01v8
+ m.xshaper.xota2.xm1.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota2.xm2a.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota2.xm2b.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota2.xm2c.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota2.xm2d.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota2.xm2e.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota2.xm2f.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota2.xm2g.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota2.xm4.msky130_fd_pr__nfet_01v8_lvt
+ m.xshaper.xota2.xm5.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota2.xm6.msky130_fd_pr__pfet_01v8
+ m.xshaper.xota2.xm7.msky130_fd_pr__pfet_01v8
+ m.xshaper.xota2.xm8.msky130_fd_pr__pfet_01v8
+ m.xshaper.xota2.xm9.msky130_fd_pr__pfet_01v8
+ m.xshaper.xota2.xm10.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota2.xm11.msky130_fd_pr__pfet_01v8
+ m.xshaper.xota2.xm12.msky130_fd_pr__pfet_01v8
+ m.xshaper.xota2.xm13.msky130_fd_pr__nfet_01v8
+ m.xshaper.xota2.xm14.msky130_fd_pr__pfet_01v8
+ m.xshaper.xota2.xm15.msky130_fd_pr__pfet_01v8
+ m.xshaper.xota2.xm16.msky130_fd_pr__nfet_01v8
+ m.xshaper.xfb1.xmls.msky130_fd_pr__nfet_01v8
+ m.xshaper.xfb1.xmld.msky130_fd_pr__pfet_01v8_lvt
+ m.xshaper.xfb1.xmlo.msky130_fd_pr__pfet_01v8_lvt
+ m.xshaper.xfb1.xmlr.msky130_fd_pr__pfet_01v8_lvt
+ m.xshaper.xfb1.xmrd.msky130_fd_pr__nfet_01v8
+ m.xshaper.xfb1.xmsk.msky130_fd_pr__nfet_01v8
+ m.xbias.xmd.msky130_fd_pr__nfet_01v8
+ m.xbias.xg1.msky130_fd_pr__nfet_01v8
+ m.xbias.xg2a.msky130_fd_pr__nfet_01v8
+ m.xbias.xg2b.msky130_fd_pr__nfet_01v8
+ m.xbias.xg2c.msky130_fd_pr__nfet_01v8
+ m.xbias.xg2d.msky130_fd_pr__nfet_01v8
+ m.xbias.xg2e.msky130_fd_pr__nfet_01v8
+ m.xbias.xg2f.msky130_fd_pr__nfet_01v8
+ m.xbias.xg2g.msky130_fd_pr__nfet_01v8
+ m.xbias.xg2h.msky130_fd_pr__nfet_01v8
+ m.xbias.xgp1.msky130_fd_pr__pfet_01v8
+ m.xbias.xgp2.msky130_fd_pr__pfet_01v8
+ m.xbias.xgp3.msky130_fd_pr__pfet_01v8
+ m.xbias.xmg.msky130_fd_pr__nfet_01v8
+ m.xbias.xnp.msky130_fd_pr__nfet_01v8
+ m.xbias.xpd.msky130_fd_pr__pfet_01v8_lvt
+ m.xbias.xpc.msky130_fd_pr__pfet_01v8_lvt
+ m.xbias.xnc.msky130_fd_pr__nfet_01v8
+ m.xbias.xmq.msky130_fd_pr__pfet_01v8_lvt
+ m.xbias.xmm.msky130_fd_pr__nfet_01v8
+ m.xbias.xmr.msky130_fd_pr__pfet_01v8_lvt
+ m.xbias.xnr.msky130_fd_pr__nfet_01v8
+ )
compose headroom_group values 0 0 0 0 1 1 1 1 1 1 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 2 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 3 4 4 4 4 4 4 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5
let headroom_groups = 6
.endc
