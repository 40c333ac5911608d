Column array transfer bench
* ============================================================================
* array_transfer.spice  Shared-line crosstalk, gain spread and wake
* ============================================================================
* Channel 7 is at 10 nA throughout. The other 15 are at 0 nA in frames 1
* and 2 and step to 10 nA 2 us into the integrator reset ahead of frame 3.
.include benches/array_fixture.spice

Vlight_victim light_victim 0 10
Vlight        light        0 PWL(0 0 126u 0 126.01u 10)

.end
