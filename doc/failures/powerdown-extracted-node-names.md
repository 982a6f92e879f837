# Power-down floating-node check failed on the extracted channel

With sh_channel simulated from its extraction, the powerdown post script stopped at ff_hot with "node xdut.xch_a.x81.rb: no instance x81 in sh_channel". It looked up every node in the schematics under cells/, while the run had used the extracted netlist, whose instances and nets are Magic's.

Fix: the script now takes each of the project's cells from the cells.spice that signoff writes into the run folder, which holds the netlist that ran, and keeps kit cells out as before (sampler/netlist.py, tests/test_post.py). The same run then read no floating node.
