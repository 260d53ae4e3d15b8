measure test: noise shares of resistors in a channel-like hierarchy
* ============================================================================
* measure_shares.sp  --  shares follow conductance, a stray source is missed
* ============================================================================
* Every resistor drives the same node from ground, so its share of the noise
* power is its conductance over the 5.5 mS total. rstray belongs to no group
* and is what share_sum_pct misses.
* expect share_csa_pct 36.3636 0.01
* expect share_feedback_pct 9.0909 0.01
* expect share_ota1_pct 18.1818 0.01
* expect share_shaper_pct 9.0909 0.01
* expect share_ota2_pct 4.5455 0.01
* expect share_leakage_pct 9.0909 0.01
* expect share_bias_pct 4.5455 0.01
* expect share_bench_pct 4.5455 0.01
* expect share_sum_pct 95.4545 0.01

.subckt part node value=1k
r1  node  0  {value}
.ends

.subckt front node
xcsa  node  part  value=500
xfb   node  part  value=4k
xpz   node  part  value=4k
.ends

.subckt shaper node
xota1  node  part  value=1k
xfb1   node  part  value=2k
xota2  node  part  value=4k
.ends

.subckt channel node
xfront   node  front
xshaper  node  shaper
xbias    node  part  value=4k
.ends

xchannel  node  channel
rshot     node  0  2k
rsupply   node  0  4k
rstray    node  0  4k
isignal   0  node  dc 0 ac 1

.control
noise v(node) isignal dec 10 1k 1meg 1
.endc
.include benches/measure/shares.ctl
.control
print share_csa_pct share_feedback_pct share_ota1_pct share_shaper_pct share_ota2_pct
print share_leakage_pct share_bias_pct share_bench_pct share_sum_pct
.endc
.end
