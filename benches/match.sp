devrix mismatch of both quads, both trim ladders and both tias, one draw a run

.include spice/tia.spice
.include benches/levels.spice
.include benches/match_fixture.spice

.control
set num_threads=1
.endc
.include benches/match_steps.spice
.end
