==================
Onasigma datasheet
==================

Second-order single-bit switched-capacitor delta-sigma modulator, SKY130

1 Description
=============

Onasigma is a second-order, single-bit, fully differential
switched-capacitor delta-sigma modulator, built as a hard macro on SKY130
for the battery current monitor of a power-management chip. It converts
the differential output of the chip's current-sense amplifier, seen
through 1 kOhm per side, into a bitstream at a 3.2 MHz clock for a coulomb
counter. The signal band is 10 kHz, an oversampling ratio of 160. Full
scale (0 dBFS) is the rail-to-rail differential reference, VREFP at VDDA
and VREFN at VSSA. The macro is duty-cycled: EN powers it up, the wake-up
sequencer resets both integrators and raises DVALID 21 clock cycles later,
well within 10 us. Because the coulomb counter integrates any offset into
charge, the offset is trimmed in production at 27 C by a 6-bit
sign-magnitude trim DAC.

The operating range is given in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - Supply VDDA, VDDD
     - 1.71 V to 1.89 V
   * - Temperature
     - -40 C to 85 C
   * - Clock CLK
     - 3.2 MHz, 312.5 ns a cycle
   * - Signal band
     - 10 kHz
   * - Input common mode
     - VDDA/2 plus or minus 50 mV
   * - Source impedance
     - 1 kOhm per side
   * - Bias reference IBIAS
     - 5 uA into the pin

2 Loop
======

The loop feeds the reference back into both integrators and adds the first
integrator's output to the second's by capacitors at the comparator input,
so no amplifier sums. It follows these difference equations, with u the
input and y the bit, both in full scale.

.. code-block:: text

   v1[n+1] = v1[n] + a1 (u[n] - y[n])
   v2[n+1] = v2[n] + a2 v1[n] - f2 y[n]
   y[n]    = sign(v2[n] + k v1[n])

The coefficients give NTF(z) = (1 - z^-1)^2 at unit quantizer gain, because
(f2 + k a1) / (a1 a2) = 2. They are set by cap_mim_m3_1 units as the next
table gives, per side.

.. list-table::
   :header-rows: 1

   * - Coefficient
     - Value
     - Capacitors
   * - a1
     - 1/5
     - Cs1 1.0 pF (4 units of 250 fF), Ci1 5.0 pF (20 units)
   * - a2
     - 1/2
     - Cs2 250 fF, Ci2 500 fF
   * - f2
     - 1/10
     - Cf2 50 fF
   * - k
     - 1/2
     - C_A 50 fF, C_B 100 fF

A non-overlapping two-phase clock with delayed phases for bottom-plate
sampling drives the switches, which are transmission gates. Both OTAs are
fully differential folded-cascode amplifiers with PMOS input pairs and
switched-capacitor common-mode feedback. OTA1 draws 180 uA and slews 45 uA
a side, and OTA2 is a scaled copy. A dynamic regenerative comparator with
an SR latch makes the bit, and a bias cell mirrors every current from
IBIAS and gives the common modes VCMI and VCMO from a resistor divider.

3 Pins
======

The macro's pins are given in the following table.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDDA, VSSA
     - supply
     - analog supply and ground
   * - VDDD, VSSD
     - supply
     - supply and ground of the sequencer, clock gate and latch
   * - VREFP, VREFN
     - input
     - reference, tied to VDDA and VSSA, full scale between them
   * - IBIAS
     - input
     - bias reference current
   * - INP, INN
     - input
     - differential input, 1 kOhm source per side
   * - CLK
     - input
     - 3.2 MHz clock
   * - EN
     - input
     - high to convert, low for power-down. EN must be held low until
       VDDA and VDDD are within their operating range, because only EN
       low clears the sequencer. A power-up with EN already high fails:
       DVALID can rise with the clock stopped, and it stays high until
       EN falls.
   * - TRIM5 to TRIM0
     - input
     - trim code, TRIM5 the sign (high moves the offset negative), TRIM4
       to TRIM0 the magnitude
   * - DOUT
     - output
     - bitstream, changes after the rising edge of CLK and is sampled on
       the falling edge
   * - DVALID
     - output
     - high once the integrators have been reset and the bits are valid

4 Operation
===========

4.1 Wake-up
-----------

While EN is low every bias line is clamped to its off rail and the clock
is gated off. When EN rises, the sequencer releases power-down, holds both
integrators in reset with their summing nodes at VCMI and their outputs
shorted, presets the common-mode feedback, and releases the reset after
20 cycles. DVALID rises one cycle later. While the reset holds, a second
resistor string of about 20 kOhm drives VCMI, so that the charge that the
integrators draw while they settle does not pull it down, and it draws
about 19 uA only in that time. The bias reaches its final current
about 5 us after EN, and both OTA output common modes are within 20 mV of
their final values when DVALID rises. A drop of EN at any time returns the
macro to power-down, and the next rise of EN starts the count again.

EN must be held low until VDDA and VDDD are within their operating range,
because only EN low clears the sequencer. A power-up with EN already high
fails: DVALID can rise with the clock stopped, and it stays high until EN
falls.

The common-mode figures at data-valid in section 5.1 are measured with
zero input, each averaged over the clock cycle from DVALID and compared
with the last cycle of the 20 us wake-up run.

4.2 Offset trim
---------------

The trim DAC injects charge into the first integrator through a capacitive
divider. On the extracted first integrator its steps are about 0.66 mV
referred to the input, up to about 20 mV in either sign. The drawn DAC
keeps its bit lines apart from the divider, the coupling node and the
summing nodes, with shields between them, so its weights stay binary. In
production the input is shorted, the ones of
DOUT are counted over a window, and a binary search sets the sign and then
each magnitude bit from the top. The count step of a window of N bits is
2/N of full scale, so the window must make that step well below one trim
step. The procedure runs on the loop model with the offset and DAC steps
measured on transistors, and the chosen code is checked on transistors at
-40 C, 27 C and 85 C.

5 Electrical characteristics
============================

Each figure comes from the run named in the first line of its table, at the
typical corner (tt, 1.8 V, 27 C), the slow and cold corner (ss_cold,
1.71 V, -40 C) and the fast and hot corner (ff_hot, 1.89 V, 85 C). The
netlist column says whether a figure comes from the model, the schematic
or the extracted layout of the first integrator (layout). Where a row runs
over mismatch samples or temperatures, the worst value is shown. A row
marked missed stands in the project's list of open items with its reason.

5.1 Modulator
-------------

``make datasheet`` writes the table below (doc/datasheet_results.rst) from
the values of the clean-clone ``make test`` named in its first line. Its
netlist column is signoff's, which names the leaf cells: every leaf cell is
simulated from its schematic, and in every bench that holds the first
integrator that block is its extracted layout with merged fingers
(section 7). SNDR and dynamic range come from the loop model on the
parameters that the sndr bench measured at the corner on those netlists.
Offset rows give the worst of eight mismatch samples at -40 C, 27 C and
85 C. Rows marked missed stand in signoff/pending with their reasons.

.. include:: datasheet_results.rst

In that run trim_sweep completed at every corner, solved with Sparse
(design note 5.12), and the trim rows are met.

5.2 Drawn first integrator
--------------------------

The first integrator alone, drawn and extracted, is judged by its own
configuration.

.. include:: datasheet_int1.rst

5.3 Wake-up sequencer
---------------------

The sequencer's rows in the table of 5.1 come from its testbench in Icarus
and from the stock OpenROAD flow with sky130_fd_sc_hd. They have no corner
of the modulator and stand in the tt column. The flow times the routed
block at its own slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
Liberty corners with a 5 % derate.

6 Plots
=======

The output spectrum of the model at -6 dBFS, with the parameters that the
sndr bench measured at the corner named in its title, is shown below. Both
model plots come from ``make model_records`` at ff_hot on the design of
50c4563, run on 2026-12-24: peak SNDR 76.0 dB at -18 dBFS, 69.8 dB to
71.4 dB at -6 dBFS over tone frequencies from 1025 Hz to 4541 Hz, and a
worst DC error of 0.094 % of full scale from -0.9 to +0.9 of full scale.

.. image:: model_spectrum.png

SNDR against input amplitude, on the model at the same corner, is shown
below.

.. image:: model_sndr.png

The wake-up of the whole circuit on transistors at tt, with zero input and
the extracted first integrator, is shown below, drawn by
doc/datasheet_plots.gp from the waveforms of the wake run of the
clean-clone ``make test`` of 50c4563. EN rises at 0.3 us and DVALID 21
cycles later.

.. image:: wake.png

The input-referred offset against the trim code at tt, on the
mismatch-free circuit, is shown below. The steps from -1 to 0, from 0 to
+1 and of each binary weight are measured, and the other codes are their
sums. It is drawn from the trim sweep at tt of the clean-clone ``make
test`` of 50c4563 on the extracted first integrator.

.. image:: trim.png

7 Layout
========

The first integrator (Cs1 and Ci1 of both sides, the fixed load, OTA1, its
switches and the trim DAC) is drawn in Magic by layout/int1.tcl, and every
modulator bench simulates it extracted from that layout, with the fingers
of each device merged into one instance. Cs1 and Ci1 form one
common-centroid array of 250 fF units inside a ring of dummies, the OTA1
input pair is common-centroid between dummies, and its cascode and mirror
pairs are matched. The trim DAC has its own rows for each side, with its
bit lines apart from the divider, the coupling node and the summing nodes.
The OTA1 outputs run between shield lanes, so that the common-mode feedback
takes the same coupling from each of them (design note 5.13).
Its DRC is clean and its LVS matches the schematic. The rest of the macro
is not drawn yet. The core measures 563.1 um by 539.9 um (0.304 mm2).

.. image:: int1_layout.png

8 Verification
==============

``make test`` runs the tests of the project's scripts and then ``signoff
run`` on each configuration in signoff/, and ends with the list of open
items. The modulator is simulated whole in ngspice, every analog block as
transistors, at each corner. SNDR and dynamic range come from the
real-number model of the loop, whose every parameter is measured at the
same corner by block benches, and the model's bitstream mean is compared
with the transistors' over 256 cycles from reset at half-scale DC. The
noise terms of the model are estimates from kT/C and from .noise of OTA1,
because ngspice has no periodic noise analysis. The longer records (SNDR
over amplitude and frequency, DC linearity) run on the model with ``make
model_records``, and the plots of section 6 are drawn by ``make
model_records`` and ``make plots``.
