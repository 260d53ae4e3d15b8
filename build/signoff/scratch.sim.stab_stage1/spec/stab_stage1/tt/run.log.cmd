cd /work/main/build/signoff/scratch.sim.stab_stage1/spec/stab_stage1/tt && stdbuf -oL ngspice -b /work/main/build/signoff/scratch.sim.stab_stage1/spec/stab_stage1/tt/run.sp
