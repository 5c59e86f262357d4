.. ----------------------------------------------------------------------
.. datasheet.rst    Loctherm temperature sensor macro datasheet
.. ----------------------------------------------------------------------

=====================================
Loctherm temperature sensor datasheet
=====================================

1 Description
=============

Loctherm is a temperature sensor macro for IHP SG13G2 on one 1.2 V supply. It returns the die temperature as
a 13-bit two's complement code at 1/16 C per step. Every conversion counts two references and then the ΔVbe
of a 1:8 npn13G2 pair through the same V-to-I converter and ring oscillator, so gain and offset are solved
at the present temperature and no trim is needed. A conversion takes 153 cycles of the 16 MHz reference.

2 Pins
======

The macro has the pins listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V nominal, 1.08 to 1.32 V
   * - clk_ref
     - in
     - 16 MHz reference clock
   * - rst_n
     - in
     - Asynchronous reset of the logic, active low
   * - en
     - in
     - Powers the bias, pair, V-to-I converter and ring
   * - start
     - in
     - Starts a conversion while en is high; held high, conversions follow back to back
   * - ref_lo, ref_hi, ref_cm
     - analog in
     - References, ref_lo = ref_cm + 40.0 mV, ref_hi = ref_cm + 72.0 mV, ref_cm = 0.50 V
   * - temp[12:0]
     - out
     - Temperature, two's complement, 1/16 C per step, never clipped
   * - done
     - out
     - High for one clk_ref cycle when a conversion ends
   * - error
     - out
     - Set with done when the counts fail their checks; temp then keeps its last value
   * - count[13:0]
     - out
     - Raw detector count of the last window

3 Operation
===========

The host raises en and waits at least 10 us for the bias before it asserts start. The logic synchronises en
and start to clk_ref and begins a conversion two to three cycles after start rises. After en rises, a conversion
is launched only by a rising edge of start, so a start that is already high when en rises is ignored until it
has fallen and risen again. The sequence below then runs, in cycles of clk_ref from the start of the conversion.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Cycles
     - Input of the V-to-I
     - Action
   * - 0 to 47
     - ref_lo
     - 16 cycles of settling, then 32 counted (N1)
   * - 48 to 95
     - ref_hi
     - 16 cycles of settling, then 32 counted (N2)
   * - 96 to 143
     - pair
     - 16 cycles of settling with the closing units of the DEM sequence, then 32 counted with DEM (N3)
   * - 144 to 152
     - pair
     - Count checks, ratio and curve, with done in cycle 152

The solver rejects a conversion when N1 is below 256, when N2 - N1 is below 440 or when N3 - N1 lies outside
-0.2 to 1.3 times N2 - N1. Otherwise temperature follows from r = (N3 - N1) / (N2 - N1) through a quadratic
curve whose constants come from DC runs of the pair at the nominal model. While no conversion runs, the
V-to-I converter sees ref_lo.

The ring oscillator runs only while it is counted. The logic raises ring_on at the clock edge two cycles
(125 ns) before the first sample of each window, which lets the ring settle, and lowers it one edge after the
window's last sample, so the stop never races that sample. The ring therefore runs in cycles 14 to 48, 62 to 96
and 110 to 144, and is stopped in reset, while idle and during the solve.

A conversion also ends with error set and temp kept when a window holds a phase word that is not legal, when
the ring advances fewer than 24 or more than 144 steps between two samples (a stalled or runaway ring), or when
en is low at any rising edge of clk_ref of the conversion up to the one that begins cycle 150.

While start stays high, conversions follow back to back, one every 153 cycles. For exactly one conversion,
start must be high for at least one full cycle of clk_ref and low again at the rising edge that begins cycle
151, one cycle before done is asserted, and a start still high at that edge launches the next conversion.

4 Characteristics
=================

The limits below are those of the specification. The figures are the latest runs, with the ring, coarse
counter and latch bank extracted from their layout and the other blocks as schematics, as the README gives
them with the runs that made them.

.. list-table::
   :header-rows: 1
   :widths: 36 22 42

   * - Parameter
     - Limit
     - Figure
   * - Temperature error, -40 to 125 C, 1.08 to 1.32 V, no trim, with mismatch (model)
     - ±4.5 C
     - not yet available (the model is not built)
   * - Error of one conversion at tt, ss_cold (-40 C, 1.08 V) and ff_hot (125 C, 1.32 V), transistors
     - ±4.5 C
     - +0.06, +0.50 and -0.06 C
   * - Code change from 1.08 to 1.32 V at 27 C
     - ±1.0 C
     - missed at tt and ss: the drawn ring alone moves -1.23 C at tt, -2.94 C at ss and -0.15 C at ff (README, section 1)
   * - Supply current while converting, tt
     - 200 uA
     - 132.3 uA (92.9 uA at ss_cold, 254.2 uA at ff_hot)
   * - Detector count against the ring's own steps, every sample of a window, with mismatch
     - ±1 step
     - -1 to +1 step at every corner with mismatch
   * - Bias start-up after a supply ramp
     - 10 us
     - 0.97 to 1.10 us
   * - Bias start-up after en on a settled supply
     - 10 us
     - 0.27 to 0.38 us
   * - Phase margin of the V-to-I loops
     - 55 deg
     - 57.2 to 61.9 deg
   * - Linearity of V-to-I and ring between the references
     - 0.5 C
     - 0.20 C at tt, 1.66 C at ss_cold, 0.26 C at ff_hot, missed

5 Layout
========

The ring, coarse counter and latch bank are drawn by hand from the kit's devices and pass DRC and LVS
(README, section 5). The other blocks are not drawn yet. The figure shows the three blocks: the ring at the
top with its link bands above and below the stage row, the counter's two rows, and the latch bank's three rows
of samplers under their shielded input lanes.

.. image:: core_layout.png
   :width: 100%

The table below gives the size and ports of each drawn block, as ``make core`` draws it.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Block
     - Size
     - Ports
   * - ring
     - 109.5 x 23.8 um
     - vdd, vss, en, ring_on, ictl on the left; ph0 to ph9 on the right, metal4
   * - coarse_counter
     - 64.6 x 22.5 um
     - vdd, vss (metal1), ph0, ph5 (metal2) on the left; g0 to g3, c0 to c3 on the right, metal2
   * - latch_bank
     - 54.0 x 45.1 um
     - vdd, vss (metal2), clk, ph0 to ph9, g0 to g3, c0 to c3 (metal3) on the left; q0 to q17 on the right,
       metal3

Every transistor row of section 4 simulates the three blocks extracted, with their wiring.
