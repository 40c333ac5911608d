Column array equal-frames bench
* ============================================================================
* array_equal.spice  Frames 2 and 3 at equal inputs, time-step check
* ============================================================================
* As the transfer bench, but the other 15 stay at 0 nA, so frames 2 and 3
* differ only by what the time step leaves.
.include benches/array_fixture.spice

Vlight_victim light_victim 0 10
Vlight        light        0 0

.end
