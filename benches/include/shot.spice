* shot noise of the photocurrent at 2qI, as a seeded random current held for shot_step, scaled by
* the bench's window shot (1 inside constant-light intervals, 0 outside)
* The hold is a quarter of the loop's period at the brightest constant light of the run
* (shot_light, set by each bench), because every random value is a breakpoint. The values
* start at EN, since a breakpoint every hold through the power-on cost most of a run.
.param shot_step={shot_light < 1.01e-10 ? 20u : 5u}
vrand rand 0 dc 0 trrandom(2 {shot_step} {ten} 1 0)
bshot pd 0 i=v(shot)*v(rand)*sqrt(1.602e-19*abs(v(light))/{shot_step}+1e-40)
