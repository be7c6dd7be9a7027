# d_cosim and a project path with capitals

In a clean-clone run of .ci/run under /tmp/ci.jmMg, the loop bench at ff passed its lock point
and then stopped at the loop run: ngspice reported "/tmp/ci.jmmg/.../ctrl_cosim.vvp: Unable to
open input file". ngspice lowercases the strings of a deck, the quoted sim_args of d_cosim among
them, so any path with a capital letter names a file that does not exist. The same tree under
/work/main ran through, because that path has none.

The loop bench now gives d_cosim the .vvp's bare file name. The deck and the .vvp sit in the same
run folder, which is ngspice's working directory. A small d_cosim deck of ctrl copied to
/tmp/UpCase/Run failed the same way with the absolute path and ran with the bare name.
