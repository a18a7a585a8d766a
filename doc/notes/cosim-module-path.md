# Logic module path under d_cosim

A sign-off run on a clean clone under a folder named by `mktemp -d` calibrated nothing: every
calibration ran to its end with the code lines undriven and failed on its measures. The log held
only two warnings from d_cosim, that the co-simulator reported 0 inputs and 0 outputs against 3
and 11. ngspice lowercases the model line, so the path in `sim_args` named a folder that did not
exist whenever the clone's path had a capital letter, and ivlng loaded no module.

The calibration run now copies build/cal_sar.vvp into its own run folder and names it there
without a path, and a run whose log holds that warning fails at once instead of running on
without the logic.
