* ============================================================================
* loop.ctl  --  phase margin from a Tian probe
* ============================================================================
* The deck has the probe of nukar_loop_probe.spice (vprobe, iprobe, node load)
* and has just run the first AC sweep, with the voltage source driven. This
* runs the second sweep with the current source driven and combines them.
* Besides the margin it reads the loop gain at 3 MHz, where a slow loop shows
* before its margin does.

.control
let v_first = v(load)
let i_first = i(vprobe)
set first_sweep = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 1k 10g
let d = 2*({$first_sweep}.i_first*v(load) - {$first_sweep}.v_first*i(vprobe)) + {$first_sweep}.v_first + i(vprobe)
let loop = -1/(1 - 1/d)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
meas ac crossover_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=crossover_hz
let pm_deg = 180 + phase_deg
meas ac loop_3mhz_db find loop_db at=3e6
.endc
