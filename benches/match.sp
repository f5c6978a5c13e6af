devrix mismatch of both quads, both trim ladders and both tias, one draw a run, in the chain's order

.include spice/coils.spice
.include spice/tia.spice
.include spice/devrix.spice
.include build/top/devrix_blocks.spice
.include benches/levels.spice
.include benches/match_fixture.spice

.control
set num_threads=1
.endc
.include benches/match_steps.spice
.end
