cd /work/main/build/signoff/scratch.sim.stab_stage2/spec/stab_stage2/tt && stdbuf -oL ngspice -b /work/main/build/signoff/scratch.sim.stab_stage2/spec/stab_stage2/tt/run.sp
