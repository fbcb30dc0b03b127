* Whole-DAC harness shared by the benches on the top level: the DAC with its five
* blocks and its fixture (supplies, references, bias current, OUT's load). The
* bench adds the D pins' stimulus, the TEST driver and what ATEST sees. Command
* benches, which take the blocks from signoff's netlist, include the top level and
* dac_fixture.inc alone; the start-up bench, which ramps its own supplies, takes the
* blocks and dac_load.inc.
.include "../spice/gulch_string.spice"
.include "../spice/gs_string.spice"
.include "../spice/gs_tree.spice"
.include "../spice/gs_bias.spice"
.include "../spice/gs_buffer.spice"
.include "../spice/gs_atest.spice"
.include "dac_fixture.inc"
