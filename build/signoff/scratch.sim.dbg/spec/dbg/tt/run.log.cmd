cd /work/main/build/signoff/scratch.sim.dbg/spec/dbg/tt && stdbuf -oL ngspice -b /work/main/build/signoff/scratch.sim.dbg/spec/dbg/tt/run.sp
