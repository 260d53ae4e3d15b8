cd /work/main/build/signoff/scratch.sim.stab_csa/spec/stab_csa/tt && stdbuf -oL ngspice -b /work/main/build/signoff/scratch.sim.stab_csa/spec/stab_csa/tt/run.sp
