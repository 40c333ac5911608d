.. ===========================================================================
.. datasheet.rst  Column front end datasheet
.. ===========================================================================

Column Front End for a Display-Feedback Imager
==============================================

1 Function
----------

The channel integrates a photodetector current of 0 to 10 nA for 50 us on a
1 pF cap_mim_m3_1 capacitor and delivers the result as a held voltage, out -
vref, at 50 Mohm (0.5 V full scale) to a column ADC. It is built at
transistor level on SKY130 and runs from one 1.62 to 1.98 V supply over -20
to 70 C. Sixteen channels form an array that shares one bias, one vref
input, one sequencer and one supply (section 12).

The integrator is a folded-cascode OTA with PMOS inputs whose non-inverting
input sits at vref. Its output (vint) is read against its own inverting input
(vsum) by a semi-differential switched-capacitor readout, so the integrator
offset drops out, and every OTA input is driven during reset. The readout
stores its own offset in its reset phase. A bottom-plate sample-and-hold
drives the ADC's sampling capacitor. A self-biased beta-multiplier reference
with start-up and power-down feeds both OTAs. The sequencer, synthesised
from SystemVerilog and placed and routed by the kit's stock flow, makes every
phase from a 1 MHz clock and gates its own clock while the channel is powered
down.

.. code-block:: text

                    vref (0.45 V)
                     |              |                |               |
    detector  in  +--+---------+    | vint  +--------+------+ ro_out +-+-----------+ out
    ------------->| integrator |----+------>|    readout    |------->| sample_hold |----+--> ADC (Cadc)
                  | OTA, Cint  |----------->| OTA, 4 x 1 pF |        | Ch 2 pF     |    |
                  +-----+------+  vsum      +-------+-------+        +------+------+    |
                        | ibias_int                 | ibias_readout         |           |
                  +-----+---------------------------+----+                  |           |
                  | bias: beta multiplier, start-up,     |                  |           |
                  | power-down                           |                  |           |
                  +----------------------+---------------+                  |           |
    clk 1 MHz --> sequencer -------------+--- power_down, reset_integrator, zero, sample
    run, rst_n    (routed sky130_fd_sc_hd)   +--- sample_valid (to the ADC)

2 Pins
------

The pins of one channel with its sequencer are listed below. The ports of
each block are those of its subcircuit in circuits/.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Type
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V. The sequencer's cells share this supply.
   * - in
     - analog in
     - Photodetector cathode. Held at vref by the integrator, moves less
       than 1 mV over the input range.
   * - vref
     - analog in
     - Reference, 0.45 V. Sets the input node, the readout and hold
       references, and the ADC's zero.
   * - out
     - analog out
     - Held output. The ADC converts out - vref.
   * - clk
     - logic in
     - 1 MHz frame clock. Each frame lasts 64 cycles.
   * - run
     - logic in
     - Asynchronous. High starts frames, low ends them after the current
       frame and powers the channel down.
   * - rst_n
     - logic in
     - Asynchronous reset, active low. Released through two flops.
   * - sample_valid
     - logic out
     - High from cycle 62 to the end of the frame. The held output is
       valid while it is high.

3 Operating Conditions
----------------------

The channel is specified under the conditions below, which are also the
conditions of every bench that carries the detector, except that the
zero-input, stability and noise benches and the array's transfer benches
(section 12) turn the dark current off.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Value
     - Note
   * - Supply
     - 1.62 to 1.98 V
     -
   * - Temperature
     - -20 to 70 C
     -
   * - Input current
     - 0 to 10 nA
     - Photocurrent, on top of the detector's dark current
   * - Detector capacitance
     - 5 pF
     - Dark current 5 pA at 27 C, doubling every 6 C. With it and no
       photocurrent the held output is 40.12 mV, 8.0% of full scale, at
       the fast corner (transfer bench, extracted, CI run of commit
       e2eaea5)
   * - vref
     - 0.45 V through 1 kohm
     - See section 7 for what the source must supply
   * - Clock
     - 1 MHz, 5 ns edges
     -
   * - ADC sampling capacitor
     - 1 pF from out to vref
     - Connected as section 6 states

4 Electrical Characteristics
----------------------------

Every row of the specification is given below with its limit and its
figure at the three sign-off corners (tt: 1.8 V, 27 C; slow: ss, 1.62 V,
-20 C, high R and C; fast: ff, 1.98 V, 70 C, low R and C). The figures come
from the CI run of commit e2eaea5 (``.ci/run`` on a clean clone, which runs
``make test``). In the Netlist column, extracted means the channel with all
four analog blocks from their extracted layouts (capacitance only) and the
sequencer co-simulated in Icarus. Routed means the same channel with the
routed sequencer on the kit's cells on its supply, each cell extracted from
the kit's layout. Block means the drawn block alone, extracted (the bias
with two OTAs of circuits/ota.spice as its loads, in the same bench as the
channel's bias row), and model means the real-number model with parameters
from block runs at that corner. signoff prints every row as met. The wiring
between the blocks is still estimated in circuits/channel.spice, because no
top cell of the column is drawn. An empty cell is a corner that the row
does not name.

.. list-table::
   :header-rows: 1
   :widths: 40 14 9 9 9 19

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Netlist
   * - Transimpedance, typical (Mohm)
     - 48.5 to 51.5
     - 49.41
     -
     -
     - extracted
   * - Transimpedance, every corner (Mohm)
     - 42 to 59
     - 49.41
     - 43.91
     - 55.99
     - extracted
   * - Integral nonlinearity, endpoint line (% of span)
     - at most 1
     - 0.013
     - 0.018
     - 0.013
     - extracted
   * - Input node movement, 0 to 10 nA (uV)
     - at most 1000
     - 445
     - 509
     - 399
     - extracted
   * - Zero-input output, no photocurrent and no dark current, mean less
       3 sigma of 20 mismatch samples (% of full scale)
     - -2 to 2
     - -0.032
     - -0.026
     - -0.027
     - extracted
   * - Power-down release to integration start (us)
     - at most 5
     - 4.00
     - 4.00
     - 4.00
     - extracted
   * - First sample after wake against steady state, 10 nA (%)
     - at most 1
     - 0.0008
     - 0.0025
     - 0.0018
     - extracted
   * - Supply current, active, routed sequencer included (uA)
     - at most 100
     - 41.1
     -
     -
     - routed
   * - Supply current, powered down, routed sequencer included (nA)
     - at most 100
     -
     -
     - 11.0
     - routed
   * - Integrator OTA phase margin in the channel, worst phase (deg)
     - at least 55
     - 88.2
     - 89.4
     - 86.9
     - extracted
   * - Integrator OTA phase margin, drawn block alone (deg)
     - at least 55
     - 86.2
     - 86.4
     - 85.7
     - block
   * - Readout OTA phase margin in the channel, worst phase (deg)
     - at least 55
     - 79.8
     - 86.3
     - 73.0
     - extracted
   * - Readout OTA phase margin, drawn block alone (deg)
     - at least 55
     - 80.0
     - 86.1
     - 75.1
     - block
   * - Sample-and-hold nonlinearity over the ro_out range, drawn block
       alone (% of full scale)
     - at most 1
     - 0.0054
     - 0.0119
     - 0.0068
     - block
   * - Bias settling after supply ramp and wake, worst of both ramps (%)
     - at most 1
     - 2.5e-10
     - 4.0e-7
     - 3.5e-9
     - block
   * - Input-referred noise, estimate from .noise (pA rms)
     - at most 20, stretch
     - 13.2
     - 12.2
     - 14.1
     - extracted
   * - Model transfer gain against the transistors (%)
     - at most 2
     - 0.082
     - 0.134
     - 0.066
     - model
   * - Model transimpedance, typical (Mohm)
     - 48.5 to 51.5
     - 49.46
     -
     -
     - model

The plot below shows the held output against the photocurrent at the three
corners and its deviation from the endpoint line, from the transfer runs of
the same CI run, with the model's 64-level record at tt (section 9)
beside them. It is made by ``make plots`` (doc/plot_figures.py).

.. image:: figures/transfer.png
   :width: 70%

5 Frame Timing
--------------

A frame lasts 64 cycles of clk, counted from the fall of reset_integrator.
Integration runs from that edge to the fall of zero, exactly 50 cycles. The
readout and the sample-and-hold make their own break-before-make edges from
each phase, a few nanoseconds apart, with bottom plates opening first. The
phases of one frame are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Cycle
     - Event
   * - 0
     - reset_integrator falls. Integration starts.
   * - 50
     - zero falls. The readout freezes vint - vsum and starts its transfer.
   * - 51
     - reset_integrator rises. sample rises and the hold capacitor tracks
       ro_out.
   * - 60
     - sample falls. The top switch opens, which is the hold instant.
   * - 61
     - zero rises. The readout ends its transfer and returns to track.
   * - 62
     - sample_valid rises.
   * - 63
     - out - vref is read by the testbenches.
   * - 64
     - Cycle 0 of the next frame. sample_valid falls.

When run falls, the current frame is completed, and power_down rises 64
cycles after the last sample_valid so that the ADC has a whole frame to
convert. If run rises again during that drain, a frame starts on the clock
edge after run has passed its synchronizer, with no wake count, because the
channel is still powered.

5.1 Wake-up
~~~~~~~~~~~

Two delays are given for wake-up, because run is asynchronous to clk. From
the release of power_down (the specification's wake row), integration starts
exactly 4 cycles later. From the rising edge of run, power_down falls on the
second or third rising edge of clk, since run passes a two-flop
synchronizer, so integration starts 6 to 7 us after run rises. The first
sample after wake-up is within 0.0025% of a steady-state sample at
10 nA (section 4). Inside the sequencer the clock stops at the edge that
raises power_down and starts again when run rises. The routed netlist on
transistors gives the same delays: in the active run at tt, with run rising
half a cycle after a clock edge, integration started 4.00 us after the
release of power_down and 6.50 us after run rose.

The plot below shows the wakeup run at tt of the same CI run: out - vref, the
power_down and reset_integrator phases, and the supply current of the
channel without the sequencer, which is co-simulated on its own supply in
that run, averaged over each clock cycle.

.. image:: figures/wakeup.png
   :width: 70%

5.2 Frame-to-Frame Lag
~~~~~~~~~~~~~~~~~~~~~~

When zero rises the readout returns to track, and its c node, which held
ro_out through the transfer, falls back to vref through 250 kohm with a
time constant of about 0.6 us. Its current pulls vref through the source
impedance and x through the readout loop, and Csa carries that into vint
and in. Any part of it still settling when the integrator's reset opens is
frozen on Cint and multiplied by Cdet/Cint, so a frame depends slightly on
the one before. zero therefore rises at cycle 61, three cycles before the
reset opens. The lag bench (``make lag``) gives the held output of a 0 nA
frame after a 10 nA frame less that of a 0 nA frame after a 0 nA frame, on
the extracted channel with the co-simulated sequencer. The table below
gives it on commit 7a2168f, and with the sequencer of commit d461358, in
which zero rose at cycle 62, on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Lag (% of full scale)
     - tt
     - slow
     - fast
   * - zero rising at cycle 62
     - -0.0326
     - -0.0479
     - -0.0175
   * - zero rising at cycle 61
     - -0.0038
     - -0.0041
     - -0.0012

6 Column ADC Interface
----------------------

The ADC converts out - vref. Its sampling capacitor shares the hold node
with Ch (2 pF), so it must be connected to out before sample rises at cycle
51 and kept there until sample_valid rises at cycle 62. The hold instant is
the opening of the top switch at cycle 60, and the held value is valid from
the rise of sample_valid to cycle 51 of the next frame. The figures of
section 4 are taken with Cadc of 1 pF from out to vref, read at cycle 63.
With a larger Cadc, ro_out must still settle on Ch + Cadc through the top
switch within the 9 cycles of tracking.

7 Reference Input
-----------------

vref is the integrator's input level and the readout's and hold's reference,
so every phase edge draws charge from it. Through the bench's 1 kohm source
the channel kicks vref by up to 17 mV at tt, 10 mV at slow and 25 mV at fast
(transfer runs of section 4), most at cycles 50 and 51 where zero falls and
reset_integrator and sample rise. vref is back within 0.1 mV about 3 us
later, well before the hold instant at cycle 60, and within 0.05 mV at cycle
63 where out - vref is read, so the figures of section 4 include the kicks.
A source of lower impedance is better. The 16-channel array of section 12
kicks its shared vref with all its channels at the same edges, so its vref
pin is specified for a source of 62.5 ohm or less (1 kohm / 16).

8 Noise
-------

ngspice has no periodic noise analysis, and its devices make no noise in a
transient run, so the input-referred noise is an estimate from .noise. Each
sampled noise is counted once, where its charge is frozen: the integrator's
reset (kT/C on Cint and the OTA noise on Cdet, at the release of reset), the
end of integration (readout sampling at the fall of zero) and the opening of
the hold's top switch. Each term is the .noise output integrated over its
band at that node in that phase, carried to the held output by gains from AC
runs at the same corner, and referred to the input through 50 us / Cint. The
reference's own noise is left out. The terms from the CI run of section 4
are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Term (pA rms, input-referred)
     - tt
     - slow
     - fast
   * - Reset release, cycle 0
     - 10.2
     - 9.38
     - 11.0
   * - End of integration, cycle 50
     - 8.24
     - 7.62
     - 8.74
   * - Top switch opening, cycle 60
     - 1.59
     - 1.61
     - 1.57
   * - Total
     - 13.2
     - 12.2
     - 14.1

9 Real-Number Model
-------------------

The real-number model, model/channel_model.sv, stands in for the channel in
chip-level simulation. It has the channel's ports, with in, vref and out as
real values (in as the current into the input node, photocurrent plus dark
current), and it takes the sequencer's phases. Its stages follow the signal
path:

.. code-block:: text

    vint - vsum   = integrator_offset + integrator(Q),  Q = integral of I over integration
    ro_out - vref = readout_offset    + readout(vint - vsum)
    out - vref    = hold_pedestal     + hold(ro_out - vref)

Each function is a table of at least five levels, interpolated linearly
between levels and extended along its end segments, so the model keeps the
bow of each stage. The first frame after power_down is released is scaled by
1 - exp(-(t - wake_delay) / wake_tau), where t is the time from the release
to the start of integration. Integration runs from the fall of
reset_integrator to the fall of zero, ro_out is formed while zero is low,
and out tracks ro_out while sample is high and holds from its fall.

The model bench (``model``) makes the parameters at each sign-off corner
from block runs of the drawn and extracted integrator (loaded by the
readout, 0 to 12 nA in five levels with the corner's dark current), the
drawn and extracted readout (six levels from 0 to 0.7 V, loaded by the
sample-and-hold and Cadc), the drawn and extracted sample-and-hold (six
levels), and the drawn and extracted bias with two OTA loads from the
OTA's schematic (wake delay and time constant), since the extraction of
the drawn blocks holds no OTA cell of its own. Each stage level is read
20 ns ahead of the phase edge that ends it, because the edge itself kicks
vref and the switched nodes within nanoseconds, and that kick belongs to
the next stage. It writes them to a text file, runs the
model in Icarus under the sequencer at 0 and 10 nA, and compares its
transimpedance with that of the channel on transistors, which the same
bench runs at 0 and 10 nA. The table below gives the agreement.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Model transimpedance (Mohm)
     - 49.46
     - 43.97
     - 56.03
   * - Transistor transimpedance, same bench (Mohm)
     - 49.42
     - 43.91
     - 56.00
   * - Gain error (%, limit 2)
     - 0.082
     - 0.134
     - 0.066
   * - Integrator offset (mV)
     - 0.089
     - 0.047
     - 0.197
   * - Readout offset (mV)
     - -0.062
     - -0.112
     - -0.036
   * - Hold pedestal (mV)
     - 0.008
     - 0.052
     - -0.068
   * - Wake delay and time constant (ns)
     - 203 and 45
     - 396 and 44
     - 130 and 24

The model is compiled with the sequencer's sources and takes its parameter
file from a plusarg::

    iverilog -g2012 -o bench.vvp -c rtl/sequencer.f model/channel_model.sv bench.sv
    vvp bench.vvp +channel_parameters=channel_parameters.txt

Without a file it uses the design values (Cint of 1 pF and unity readout and
hold), and ``expected_output(current)`` gives the held out - vref for a
constant current over one integration. The model stops on a parameter file
with a missing or unknown entry, fewer than five levels in a table, or
levels out of order. ``make linearity`` runs the 64-level record and 50
wake-up cycles on the model, outside CI. Run on the sources of commit
7a2168f with the parameters of its own model bench run at tt, it gave an
endpoint nonlinearity of 0.0132% over 64 levels, against 0.0128% for the
transistors' six levels in the transfer run beside it (four blocks
extracted), and in every one of the 50 wake-up cycles integration started
4.00 us after the release with a first frame equal to the third.

The wake term from the bias run is negligible, because the bias settles in
well under a microsecond against the 4 us before integration starts. The
transistors' first frame after wake differs from steady state by a few
thousandths of a percent (section 4), and the model does not reproduce
it. Before zero was moved to cycle 61 (section 5.2) that difference was
0.030% at tt, close to the lag at that timing, because the third frame
follows a 10 nA frame and the first does not.

10 Sequencer
------------

The sequencer (rtl/sequencer.sv) is a four-state controller (off, wake,
frame, drain) with a 6-bit frame counter and registered outputs. rst_n
clears every register asynchronously and is released through a two-flop
synchronizer, and run passes a two-flop synchronizer.

While the channel is powered down no cell behind the clock input toggles.
clk enters one sky130_fd_sc_hd__or2_1 whose other input holds its output
high while the controller is off, the reset has been released and run is
low at the pin and in both synchronizer stages. An or2 was chosen so that
the gated clock idles high, and a hold raised by a register just after a
rising edge cuts no pulse. The synchronizers run on the or2's output, and
the frame registers behind the kit's clock gate (sky130_fd_sc_hd__dlclkp_1),
enabled by the synchronized run or the controller not off.

The sequencer is placed and routed from source by the kit's stock OpenROAD
flow (flow/run.sh, platform sky130hd) in the build, before sign-off. The
flow builds no clock tree on clk, and ``flow/check_clock.py`` fails the
build unless clk reaches exactly one pin, the or2's input, and the or2
drives the dlclkp. The routed netlist is written by OpenROAD's write_cdl and
simulated on the kit's cells, on the channel's supply, in the power_down
and active benches of section 4. The results of the flow in the CI run of
section 4 are given in the table below. The slack figures come from OpenSTA on the routed design,
one corner loaded at a time, with a 5% derate, on the kit's
ss_n40C_1v60 and ff_n40C_1v95 Liberty (the views with the least slack near
the sign-off corners).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Figure
     - Value
     - Limit
   * - Cells, with 16 tap cells
     - 98 and 16
     -
   * - Die
     - 50 by 50 um
     -
   * - Detailed-route violations
     - 0
     - 0
   * - Setup slack, slow and fast (ns)
     - 795.3 and 799.3
     - at least 0
   * - Hold slack, slow and fast (ns)
     - 0.349 and 0.139
     - at least 0
   * - Sequencer bench failures
     - 0
     - 0
   * - Unknown outputs after reset
     - 0
     - 0

The self-checking bench (benches/sequencer_tb.sv) runs the sequencer with
the model in Icarus. It checks every phase edge of each frame to the cycle,
the wake count from the release of power_down, the release two or three
edges after run, run falling in integration and in hold, run rising again
during the drain, rst_n asserted in each phase, and the held output of each
frame against the model's expected value (1 uV in steady frames, 1% of full
scale for the first frame after wake). The reset test
(benches/sequencer_reset_tb.sv) holds rst_n low with every other input
unknown, clocks through every edge to and from x and z, releases with known
inputs, and counts unknown output bits. A planted fault that ends
integration at cycle 49 is caught by the bench.

On transistors the routed netlist runs one whole frame in the active bench
(Gear integration at reltol 1e-4, no device bypass, time steps of 10 ns at
most, the clock's 5 ns edges written in 1 ns segments). The bench refuses a
run whose frames do not start 64 cycles apart or whose seven phase edges of
the frame are off their cycles, so the active figure also shows that the
routed logic keeps its count on transistors. With longer time steps the
count was lost, because registers of the kit's cells flipped with no clock
edge (doc/failures.rst). The wake delay of the routed logic in that run is
given in section 5.1.

11 Drawn Blocks
---------------

Every analog block is drawn, each by one Magic Tcl script from the kit's
device generators. The integrator and the readout both place one OTA cell
drawn once by layout/ota.tcl. Shared drawing primitives and the column
constants are in layout/draw.tcl. The three column blocks (integrator,
readout and sample-and-hold) are 120 um wide and carry vss, vdd, vref,
power_down and their phase line as metal3 lines across the whole width, in
fixed slots along the bottom edge (vss at 1.2 um, vdd 3.4, vref 5.1,
power_down 6.3, reset_integrator 7.5, zero 8.7 and sample 9.9 um), so the
blocks stack into one column and columns abut side by side. The per-column
nets (in, in_sense, vint, vsum, ibias, x, x_sense, ro_out, out) leave
through the top and bottom edges only. The bias sits outside the column,
as the block that an array of columns shares.

The OTA cell (71.1 by 49.0 um) holds the input pair as four 12.5 um units a
side in a common-centroid ABBA/BAAB array with dummies at the row ends, in
its own n-well tied to the tail, the folding sinks interdigitated
ABBAABBA, and the PMOS mirror and cascodes interdigitated ABBA, each
cascode half above its mirror half. An n-tap ring surrounds the PMOS
devices and a p-tap ring the NMOS devices. The high-impedance nodes are
wired locally, and strips on them carry metal1 only where their via lands.

The integrator (120 by 60 um) places the OTA cell at the left, Cint as one
MIM square at its right with its top plate contacted along one thin strip,
and the reset switch, its dummy and the power-down clamp in a ring of their
own beside the plate, so that in stays short. The readout (120 by 116 um)
places the OTA cell at the top left, the four ratio capacitors below it as
two rows of half-width units (Csa C2a C2a Csa under Csb C2b C2b Csb) with
both top-plate straps in a shielded channel between the rows, and the
switches, the two poly resistors (as 20 and 10 series segments), Ccomp and
the phase logic in a column at the right.

The sample-and-hold (120 by 38 um) holds Ch as two 1 pF MIM units at the
left, drawn as mirror images with their top-plate strips facing each other
and their bottom plates joined on metal3. out runs on metal4 along the top
edge and drops straight onto the upper ends of the top transmission gate
and its half-size dummies, which stand beside their switches in the same
tap rings with the same orientation. The gates are contacted from below,
so the phase lines stay under the devices and never run beside out. The
200 kohm series resistor stands as ten 20 um segments over the point where
ro_out enters from the readout below (x = 75.39 um), and the phase logic
fills the right.

The bias (81.7 by 27.7 um) places its NMOS devices in one row, D XOI1 XOR1
XM2A XM1 XM2B XOR2 XOI2 D, so that the K = 2 pair and both pairs of output
sinks share the centre of the unit diode XM1. Each side of the PMOS mirror
is two halves, drawn XM3A XM4A XM4B XM3B between dummies, followed by the
power-down clamp, the inverter and the stacked pull-ups of the start-up.
The degeneration resistor is six res_high_po_0p69 segments of 73 um in one
row under the NMOS row, of which the outer two are dummies with both ends
on vss. A p-tap ring surrounds the NMOS row and the resistor, and an n-tap
ring the PMOS row.

.. image:: figures/integrator_layout.png
   :width: 90%

.. image:: figures/readout_layout.png
   :width: 90%

.. image:: figures/sample_hold_layout.png
   :width: 90%

.. image:: figures/bias_layout.png
   :width: 70%

The table below gives the sign-off of each drawn block alone from the CI
run of section 4. Antenna and density rules were not run.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - integrator
     - readout
     - sample_hold
     - bias
   * - DRC errors
     - 0
     - 0
     - 0
     - 0
   * - LVS
     - match, 35 devices
     - match, 95 devices
     - match, 30 devices
     - match, 24 devices
   * - Area (um2)
     - 7,200
     - 13,920
     - 4,560
     - 2,265
   * - Extracted wiring capacitance (fF)
     - 475
     - 929
     - 194
     - 162
   * - Row, tt, slow and fast
     - phase margin 86.2, 86.4, 85.7 deg
     - phase margin 80.0, 86.1, 75.1 deg
     - INL 0.0054, 0.0119, 0.0068%
     - settling 2.5e-10, 4.0e-7, 3.5e-9%
   * - Limit of the row
     - at least 55 deg
     - at least 55 deg
     - at most 1%
     - at most 1%
   * - Planted faults
     - layout, caught by LVS
     - layout, caught by LVS
     - layout, caught by LVS
     - layout, caught by LVS; start-up open in schematic and layout,
       caught by the row

The sample-and-hold's row is read by the ``hold`` bench: the drawn block
alone, fed at six levels from vref to vref + 0.6 V through 32 kohm (the
readout's output resistance in transfer, from an AC run of the extracted
readout that was not kept: 31.8 kohm at tt, 30.0 at slow and 33.5 at
fast), with sample from
a source of 5 ns edges through 1 kohm, high for 9 us as from cycle 51 to
60, and Cadc of 1 pF. The held value is read 3.5 us after sample falls, as
at cycle 63.5, against the endpoint line, in percent of the 0.5 V full
scale. The bias row is read by the ``startup`` bench with two whole OTAs of
circuits/ota.spice as loads, at supply ramps of 1 and 100 us.

The extracted wiring on the sensitive nets is given below against the
layout budget of the design, from the netlists that signoff extracted
(capacitance only) in the same CI run.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Net or pair
     - Extracted (fF)
     - Budget (fF)
   * - in to vint (integrator)
     - 4.72
     - under 10
   * - a to x, c to x (readout)
     - 3.79, 3.90
     - under 5 each
   * - b to p, vref to p (readout)
     - 4.01, 3.98
     - under 5, within 1 of the x side
   * - phi_z1 onto x and onto p
     - 0.063 and 0.063
     - under 1, within 0.1
   * - Any other phase line onto x or p
     - none extracted
     - under 1
   * - vint to the OTA's mirror node, to pdb (integrator)
     - 0.23, none
     -
   * - vint to vsum (readout)
     - 0.14
     -
   * - out, total (sample_hold)
     - 12.9
     -
   * - phi_top onto out, phi_top_b onto out (sample_hold)
     - 0.157, 0.177
     - under 1
   * - phi_bot, sample, ro_out onto out (sample_hold)
     - 0.004, none, none
     - under 1
   * - nbias, pbias, total (bias)
     - 32.7, 23.0
     -

12 Array of 16 Channels
-----------------------

Sixteen channels stand side by side as columns of 120 um, about 1.92 mm in
all, and share one bias, one vref input, one sequencer and one supply. Each
column holds the channel's drawn integrator, readout and sample-and-hold,
joined as in the channel. The bias, its sink row and the phase drivers sit
at the left end. The detectors and the 16 column ADCs belong to the
testbench, as in the channel.

.. code-block:: text

                      vref pin (source of 62.5 ohm at most), strapped across the array, 20 ohm end to end
                        |
     sequencer ---> +---+--------------+---------------+---------------+-- ... --+---------------+
     power_down     | phase drivers    | column 0      | column 1      |         | column 15     |
     reset_integ.   | (4 tapered       | integrator    | integrator    |         | integrator    |
     zero, sample   |  chains) --------+-> 4 phase lines, 150 ohm and 0.5 pF each ------------->|
                    | bias (channel's) | readout       | readout       |         | readout       |
                    |   | 2 x 2 uA     | sample_hold   | sample_hold   |         | sample_hold   |
                    | sink row: diode, |   ^   ^       |   ^   ^       |         |   ^   ^       |
                    | 32 sinks of 2 uA +---+---+-------+---+---+-------+-- ... --+---+---+       |
                    |                  | 32 bias lines, one per OTA, 0.2 pF each                 |
                    +------------------+---------------+---------------+-- ... --+---------------+
                                         in0    out0     in1    out1               in15   out15

12.1 Shared Bias
~~~~~~~~~~~~~~~~

Currents, not gate voltages, cross the array. A 1.6 um metal3 rail fed at
one end would drop up to about 18 mV at the far column, which would move an
NMOS sink at 0.1 V overdrive by more than 10% if its gate voltage came from
the left end. The channel's bias (circuits/bias.spice, drawn) keeps its
channel load: its two 2 uA outputs
draw from two PMOS diodes of the OTA's own W/L ratio in the sink row
(circuits/bias_sinks.spice), which mirror 8 uA into the row's own NMOS
diode. The diode's gate line carries 32 sinks of 2 uA, one on its own
shielded line to each OTA of the array, and is clamped to vss in
power-down, as the reference's nbias is. Each OTA's own switch holds its
line at vdd in power-down. The row's gate line is about 3 pF on the 8 uA,
and in nominal runs of the start-up bench all 32 loads were within 1% of
their current 0.52 to 0.92 us after wake. The reference's own node carries
no more than in the channel. Both mirrors of the row copy at a
higher drain voltage than their diodes, so each OTA runs 1 to 4% above the
channel's 2 uA.

12.2 Shared Reference, Supply and Phases
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 16 readouts and holds kick vref at the same edges, so the array's vref
pin is specified for a source of 62.5 ohm or less (1 kohm / 16), and each
channel then sees the kick of the single channel of section 7. The vref
line is to be strapped to stay under 20 ohm end to end. The array bench
feeds vdd through 1 ohm, so that coupling through the supply reaches the
crosstalk figure.

The sequencer is the channel's. Its four phase outputs enter four tapered
inverter chains (circuits/phase_drivers.spice, four stages tapered by about
three, hvt PMOS), which drive the phase lines across the array. The
extracted blocks and the line put about 2 pF on power_down and about
0.85 pF on each other line. The four chains leak about 1.2 nA together at
ff and 70 C, which counts in the array's power-down current.

Until the array is drawn, circuits/array.spice carries the shared lines'
estimated loads, split over the 16 column pitches, as listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Line
     - Estimate
     - Per column pitch
   * - vref
     - 20 ohm end to end
     - 1.25 ohm and 20 fF
   * - vdd and vss rails
     - 5 mV at the far column at 40 uA a column
     - 0.9 ohm each
   * - power_down, reset_integrator, zero, sample
     - 150 ohm and 0.5 pF each
     - 9.4 ohm and 31 fF
   * - 32 bias lines
     - 0.2 pF each, shielded to vss
     - at the column

12.3 Array Characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~

The array's rows are the project's own (signoff/array.toml) and judge what
sharing adds. The channel's rows of section 4 judge one channel. The
figures below come from the CI run of section 4. The transfer bench
(benches/array_transfer.spice) runs dark current off, power-down, wake and
frames 1 to 3, with channel 7 at 10 nA throughout and the other 15 at 0 nA
in frames 1 and 2 and at 10 nA in frame 3, so frame 3 follows a frame at the
same levels as frame 2. vref comes through 62.5 ohm and vdd through 1 ohm,
every column has its detector and a 1 pF ADC load, and the sequencer is
co-simulated behind the phase drivers. The start-up bench
(benches/array_startup.spice) loads the extracted bias and the sink row
with 32 whole OTAs and their lines, and the power-down bench
(benches/array_power_down.spice) runs the powered-down array with the
routed sequencer on the kit's cells on the same supply. At tt the transfer
bench runs twice, each run with its own mismatch draw on every device of
the 16 columns, and each tt cell gives the worse of the two. signoff takes
two samples at the least, and two draws at each of the three corners took
CI to 1737 s of the 1800 allowed, so the slow and fast rows run the array
once without mismatch (signoff/pending, array_mismatch_corners). With two
draws at every corner (CI run of commit fae249a) the worst slow and fast
figures were 0.0016 and 0.0024% crosstalk, 0.043 and 0.032% gain spread
and 0.081 and 0.261% zero-input output. The start-up and power-down rows
run without mismatch, as the channel's own rows do. signoff prints every
row as met on the schematic, because the sink row and the phase drivers are
simulated from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 40 14 9 9 9 19

   * - Parameter
     - Limit
     - tt
     - slow
     - fast
     - Bench
   * - Crosstalk through the shared nodes, channel 7 at 10 nA, frame 3 (others at 10 nA) less frame 2 (others at 0 nA) (% of full scale)
     - at most 0.05
     - 0.0029
     - 0.0016
     - 0.0026
     - transfer
   * - Gain spread, standard deviation of the other 15 channels' transimpedance, of their mean (%)
     - at most 0.33
     - 0.036
     - 0.0035
     - 0.0032
     - transfer
   * - Zero-input output, worst of the other 15 channels after a zero-input frame (% of full scale)
     - -2 to 2
     - 0.155
     - 0.076
     - 0.262
     - transfer
   * - Wake to integration start at the far column (us)
     - at most 5
     - 4.0004
     - 4.0005
     - 4.0004
     - transfer
   * - Channel 7's first sample after wake against frame 2 (%)
     - at most 1
     - 0.0038
     - 0.0139
     - 0.0051
     - transfer
   * - Array supply over frame 3, sequencer on its own supply (uA)
     - at most 1600
     - 665
     -
     -
     - transfer
   * - Slowest 10 to 90% phase edge at the far column (ns)
     - at most 10
     - 1.33
     - 2.02
     - 1.25
     - transfer
   * - Bias and sink row settling with 32 OTA loads, worst of both supply ramps and wake (%)
     - at most 1
     - 9.3e-07
     - 0.004
     - 1.8e-07
     - start-up
   * - Powered-down array with the routed sequencer on transistors (nA)
     - at most 1600
     -
     -
     - 84.8
     - power-down

.. figure:: figures/array.png
   :width: 70%

   Held outputs of the 16 channels at tt (mismatch sample 1) and each of
   the other 15 channels' transimpedance against their mean in every
   transfer run (tt in both mismatch samples, slow and fast without
   mismatch), from the CI run of section 4 (``make plots``).

crosstalk_pct counts the coupling through the shared nodes only: vref, the
bias lines, the rails and the phase lines. The array of separately
extracted blocks holds no capacitance between columns, so coupling from a
neighbour's ro_out or vint onto in, x, p or out is not judged. It needs the
drawn array, with a grounded shield and tap at every column edge and an
extracted slice of three columns, which is not built yet. Crosstalk is a
difference of two frames of one run, and two frames at equal inputs read
0.0028% of full scale apart (``make array-equal``, tt, no mismatch
sample, on the sources of commit fae249a), under a tenth of the limit.

12.4 Input Node Level
~~~~~~~~~~~~~~~~~~~~~

Each in node sits at vref plus the integrator OTA's own offset, which the
readout cancels at the output, so the held output does not show it. In an
imager whose detectors couple neighbouring columns the spread of the in
nodes sets a leakage between columns, and the reference design budgets
5 mV (A Silicon Current Sensing Amplifier and Organic Imager for an Optical
Feedback OLED Display, section 4.3.1). The channel's offset bench prints
in_offset_mv, in - vref over cycle 25 of its zero-input frame. Its mean and
standard deviation over the 20 mismatch samples of the CI run of section 4
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - in - vref at zero input (mV)
     - tt
     - slow
     - fast
   * - mean of 20 samples
     - -0.13
     - -0.20
     - 0.03
   * - standard deviation of 20 samples
     - 2.35
     - 2.52
     - 2.24

Three standard deviations are about 7 mV, and in the array's two transfer
runs at tt the 16 in nodes spanned 9.7 and 5.4 mV, so channels do not yet
sit within 5 mV of each other. The plan's row of 2.5 mV at 3 sigma needs an
integrator OTA of about ten times today's input-pair and mirror area, and
stands in signoff/pending with it.

12.5 Not Yet Judged
~~~~~~~~~~~~~~~~~~~

- Coupling between neighbouring columns, which needs the drawn array
  (section 12.3).
- The sink row, the phase drivers and the shared lines are not drawn. The
  lines carry the estimates of section 12.2.
- The in-node spread has no row (section 12.4).
- The array's transfer bench takes steps of up to 50 ns at reltol = 1e-3,
  where the channel's benches use 1e-4. Against 1e-4 the held outputs moved
  by at most 0.006% of full scale and by the same in each frame to within
  0.003%.

13 Open Items
-------------

Two parts of the plan are not built yet and stand in signoff/pending: the
drawn column and array, with the sink row, the phase drivers, the
column-edge shields and the extracted slice of three columns that judges
crosstalk between neighbours, and the in-node row of section 12.4 with its
low-offset integrator OTA.

The limitations below are known and do not stand in signoff/pending.

- The wiring between blocks is still estimated in channel.spice, because
  no top cell of the column is drawn. In the supply runs the routed
  sequencer's cells are extracted from the kit's layout, but the wires
  between them are not.
- ro_out dips to 0.421 V for about 30 ns when zero falls at the fast
  corner, and stays under 0.45 V for 1.5 us after zero rises. On the drawn
  channel ``make edge-charge`` bounds the charge lost by the off switches in
  that time at 0.70 uV of held output (0.00014% of full scale, against
  0.01%, review finding L-8). The crossing runs of doc/crossings.rst were
  repeated with every block drawn, with the co-simulated sequencer and no
  mismatch sample, and every judged row is met.
- The readout's poly resistors are drawn as the generator's 25 um
  segments, and the kit adds about 590 ohm of contact to each, so Ra2 and
  Rc simulate about 2% above 500 and 250 kohm.
- The model's wake term, from the bias settling time, is negligible, and
  the transistors' first frame after wake differs from steady state by a
  few thousandths of a percent that the model does not reproduce.
- The kit has no Liberty view at the sign-off corners themselves. The flow
  is timed on ss_n40C_1v60 and ff_n40C_1v95, and OpenSTA reports the
  bench's 5 ns input edges on clk, run and rst_n as max-slew violations,
  which no row reads.
- The frame-to-frame lag (section 5.2) is not bounded by any row, and the
  lag bench runs outside CI.
