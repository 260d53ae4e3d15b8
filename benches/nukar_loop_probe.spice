* ============================================================================
* nukar_loop_probe.spice  --  Tian loop-gain probe for the stability benches
* ============================================================================
* The probe sits in series at an amplifier output (from node drive to node
* load). Two AC runs, one with the voltage source and one with the current
* source, give the loop gain at any break point whatever the impedances there.

vprobe  load  drive  dc 0 ac 1
iprobe  0     load   dc 0 ac 0
