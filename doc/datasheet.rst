Kersamp column readout channel
==============================

Kersamp reads one column of a low-light CMOS image sensor in IHP SG13G2 by correlated multiple sampling
(CMS). The pixel's source follower drives the column line, a clamped preamplifier takes the column step
with a gain of two, and a switched-capacitor integrator adds M samples of the reset level and then M samples
of the signal level, each held on its own 1 pF capacitor for the column ADC. The CMS gain from the column
line is 2 M C1 / C2, that is 2M up to M = 8 and 16 from M = 8 to 128. White noise falls as 1/sqrt(M), and
the follower's 1/f noise is filtered by the CMS transfer function. A SystemVerilog sequencer at 1.2 V runs
the read, and level-shifting phase drivers switch the 3.3 V circuit.

Every MOS device is sg13_hv and every capacitor is cap_cmim. The preamplifier, the integrator core
(int_core: the integrator OTA, C1 and its switches, the C2 bank) and the hold are drawn, and every figure
below that involves them simulates their extractions. The pixel follower, the column load, the bias
generator and the phase and code drivers are simulated from their schematics with estimated wire loads. The kit has no pinned photodiode, so the
photodiode, transfer gate and floating diffusion (FD) are a bench model at 60 uV per electron.

The specification builds the sampling switches as CMOS transmission gates. The channel departs from that
wherever both nodes of a switch sit at vref while it conducts: C1's vg-side and vref-side switches, the
integrator reset switch, and the vg-side and parking switches of every C2 group are lone NMOS devices, which
have 1.8 V of gate drive at vref at every corner. Only the switches whose node moves with the signal (C1 to
pre, the C2 groups' output side and the holds) are transmission gates. The phase drivers of phi_R, phi_1,
phi_2 and phi_2d then need no complement. With the lighter phase and code drivers this took the channel from
268 to 156 devices and cut the cost of a read. The departure is listed in ``signoff/pending``, and every gain, step and offset row is met with it.

Block diagram
-------------

::

             sel        vref          ibias (5 uA)                          hold_rst hold_sig
              |           |              |                                       |      |
  FD model -> pixel_sf --col--+-- preamp --pre-- int_core ------------out-------- hold ------ vh_rst, vh_sig -> ADC
  (bench)                     |   Cin = 2 Cf    C1, switches, C2 bank (1 to 16 C1)
                         column_load            integrator OTA, cascode bias
                              |
                           bias_gen  <- ibias: column sink, preamp and integrator tails

  cms_sequencer (1.2 V) --> phase_driver x4, phase_driver_n x3, phase_driver_inverting, code_driver x4 -- 3.3 V phases --> every switch

Pins
----

The channel is the subcircuit ``kersamp`` in ``cells/kersamp.spice``. The sequencer ``cms_sequencer`` in
``rtl/cms_sequencer.sv`` drives its logic inputs, one per output of the same name. Every sequencer output
is a flip-flop that resets low, so the clamp and the integrator reset, which are closed while idle, arrive
active low and their drivers invert them.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - fd
     - in
     - reset level vdd - 0.5 V
     - floating diffusion, the follower's gate (bench model in the testbenches)
   * - sel
     - in
     - 0 or vdd
     - row select of the pixel
   * - vref
     - in
     - 1.2 V
     - reference of the preamplifier and the integrator, from the bench through 100 ohm
   * - ibias
     - in
     - 5 uA into the pin
     - bias current; the column sink takes 8 uA, the amplifiers 22.5 and 32.5 uA
   * - vh_rst, vh_sig
     - out
     - the integrator's output range
     - integrator output held after the reset frame and after the signal frame; the ADC takes vh_sig - vh_rst
   * - clamp_n_l, phi_r_n_l
     - in
     - vddl logic, active low
     - clamp of the preamplifier and integrator reset, closed while low; the sequencer's clamp_n and phi_r_n
   * - phi_1_l, phi_1d_l, phi_2_l, phi_2d_l
     - in
     - vddl logic
     - C1 sampling and transfer phases
   * - hold_rst_l, hold_sig_l
     - in
     - vddl logic
     - strobes of the two hold capacitors
   * - c2_0_l to c2_3_l
     - in
     - vddl logic
     - C2 code, C2 = (1 + code) C1
   * - vdd, vddl, vss
     - supply
     - 3.0 to 3.6 V, 1.08 to 1.32 V, 0 V
     - analog supply, logic supply of the phase drivers, ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - vddl
     - Temperature
     - Passives
   * - tt
     - tt
     - 3.3 V
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 3.0 V
     - 1.08 V
     - -20 C
     - wcs
   * - ss_hot
     - ss
     - 3.0 V
     - 1.08 V
     - 85 C
     - wcs
   * - ff_hot
     - ff
     - 3.6 V
     - 1.08 V
     - 85 C
     - bcs

The sequencer runs at 64 MHz. The hold outputs are meant to drive the ADC's sampling switch and no other load.

Electrical characteristics
--------------------------

The table gives every row of the specification and of the project's own rows, with the lowest, typical
(tt) and highest figure over the corners that the row runs at. Read noise is referred to the follower gate.
Figures marked "model" come from the CMS noise model fed by block simulations at the same corner (model
bench), the others from transistor-level ngspice runs, and the Source column says which blocks each ran
extracted ("extracted blocks" are the preamp, int_core and the hold). Noise figures from .noise are estimates. A row marked "open" stands in ``signoff/pending`` with its reason.

.. include:: datasheet_table.rst

The figures come from the clean-clone CI run of commit 290f517, made on two cores. The offset samples and
the M = 128 read replay the sequencer's schedule from bench sources, and the M = 16 and M = 64 reads run
the sequencer itself. The model's noise by device group, beside
the .noise estimate, is in ``doc/noise_model.rst``, and the failures met on the way are in the design notes.

Timing of one read
------------------

A rising edge on start runs one read of 352 + 64 M clocks (69.5 us at M = 64, 133.5 us at M = 128):

.. list-table::
   :header-rows: 1

   * - Interval
     - Clocks
     - What happens
   * - pixel reset
     - 64
     - row_rst high, clamp closed, phi_r closed
   * - reset settling
     - 64
     - the column settles to the reset level
   * - reset frame
     - 32 (M + 1)
     - sample 0 with the integrator in reset (dumped), then M sample slots; the clamp opens after sample 0
   * - reset hold
     - 16
     - hold_rst samples the integrator output
   * - transfer
     - 64
     - row_tx high, the packet moves onto the FD
   * - signal settling
     - 64
     - the column settles to the signal level
   * - signal frame
     - 32 (M + 1)
     - as the reset frame
   * - signal hold
     - 16
     - hold_sig samples the integrator output, then done

In each 32-clock sample slot phi_1 is high for clocks 1 to 13 and phi_1d for 1 to 14 (C1 samples the
preamplifier output), then phi_2 for 17 to 29 and phi_2d for 17 to 30 (C1 is emptied into C2). The vg-side
switch of C1 always opens first. After the phase drivers, 29.8 ns or more separate the fall of one phase
from the rise of the next (phase_gap, limit 15 ns). Every read bench checks each of its sample slots and
hold strobes against this schedule and fails on a departure of a quarter clock.

Curves
------

The plots are drawn by ``python3 -m kersamp.datasheet_plots`` (``make datasheet``) from the run folders of the
clean-clone CI run of commit 290f517.

.. image:: noise_vs_m.png

Read noise against M at every corner: the model (lines) and the channel's .noise estimate at M = 4, 64
and 128 (crosses). The dashed line is the 90 uV limit at M = 64.

.. image:: gain_vs_m.png

CMS gain from the column line: the model at every M, the transistor reads at M = 16 and 64 (crosses).

.. image:: swing_ss_cold.png

The integrator's transfer at ss_cold: the gain of each 0.4 V step of a rising staircase against the median,
over the output range. The grey band is the 1% that sets the swing.

.. image:: int_core_layout.png

The int_core layout, 209 by 185 um: the C1 and C2 units in a common-centroid block inside a ring of dummies,
and the OTA beside it.

.. image:: preamp_layout.png

The preamplifier layout, 131 by 124 um: Cin1, Cf and Cin2 in one row centred on Cf inside a ring of dummies,
with their top plates on the summing node, the OTA above them and the clamp switch beside the summing node.

.. image:: hold_layout.png

The hold layout, 109 by 105 um: the four 0.5 pF units in a common-centroid block (reset and signal on the
diagonals) inside a ring of dummies, and the two transmission gates below, drawn as mirror images.
