# Front end: return-loss deck aborted in batch mode

The first benches/return_loss.sp, with only .ac and .meas lines, aborted at tt with "Too many iterations without convergence" and "no data saved for A.C. Small signal analysis", after the warning "can't parse 'vd'". The same deck converged with an added .print line, or when the analysis ran from a .control block. We did not find the cause inside ngspice, and the deck now names the one vector it measures with .save v(gamma). With that line it runs at every corner, both on its own and through the sign-off tool's sim command.
