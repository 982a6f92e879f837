# check_setup -verbose checked nothing

The first version of flow/corner_timing.tcl called `check_setup -verbose` and stopped on a false return. OpenSTA runs every check only when check_setup gets no argument at all. With `-verbose` alone it parses the flags, finds none of the check flags set and returns true without looking at anything, so unconstrained endpoints or unclocked registers would have passed.

Fix: the script names every check (`-unconstrained_endpoints -no_clock -no_input_delay -no_output_delay -multiple_clock -loops -generated_clocks`) beside `-verbose`. On the routed controller it then returns true with nothing listed, at both corners.
