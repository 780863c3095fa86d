..  ----------------------------------------------------------------------
..  sram_6t.rst    Datasheet of the 6T bit cell
..  ----------------------------------------------------------------------

===================
6T Bit Cell sram_6t
===================

1. Cell
=======

``sram_6t`` is the project's own six-transistor bit cell, drawn with the kit's logic (periphery) rules and the ``nfet_01v8`` and ``pfet_01v8`` devices of ``sky130_fd_pr``. Two cross-coupled inverters hold the storage nodes ``q`` and ``qb``, and two NMOS pass gates connect them to ``bl`` and ``blb`` while ``wl`` is high. The storage nodes are named nets in the schematic and are labelled in the layout, so a testbench can probe ``v(xcell.q)`` on the schematic and on the extracted netlist alike. The cell ties its own wells and can be checked on its own.

The ports are listed below in the order of the subcircuit.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Layer
     - Description
   * - bl
     - inout
     - met2, vertical
     - bitline, through pass gate MPG1 to ``q``
   * - blb
     - inout
     - met2, vertical
     - complementary bitline, through MPG2 to ``qb``
   * - wl
     - input
     - met1, horizontal (poly word line below it)
     - word line, active high
   * - vdd
     - supply
     - met1, horizontal
     - pull-up sources and the nwell tap
   * - vss
     - supply
     - met2, vertical
     - pull-down sources and the substrate tap

The device sizes come from the sizes file, which the schematic and the layout script both read. They are given below, each for one device of a pair.

.. list-table::
   :header-rows: 1

   * - Devices
     - Role
     - Model
     - W (um)
     - L (um)
   * - MPD1, MPD2
     - pull-down
     - nfet_01v8
     - 0.84
     - 0.15
   * - MPG1, MPG2
     - pass gate
     - nfet_01v8
     - 0.42
     - 0.15
   * - MPU1, MPU2
     - pull-up
     - pfet_01v8
     - 0.42
     - 0.15

The cell ratio (pull-down to pass gate width) is 2, and the pull-up ratio (pull-up to pass gate) is 1.

2. Layout
=========

The layout is painted directly by the layout script, from the bottom up:

- a substrate tap under the ``vss`` line, widened along the cell to the minimum tap area of psd.10b (0.07011 um\ :sup:`2`), and above it the word line contact with the ``wl`` rail on met1;
- two pass gate legs, vertical NMOS diffusion with the bitline contact at the foot and a horizontal poly word line across both, which runs to both cell edges so that neighbours in a row join it;
- the pull-down row ``q | MPD1 | vss | MPD2 | qb``, with vertical gates that the legs join through a narrow neck beside the gate ends;
- two li tracks that cross-couple the inverters, ``q`` to the gate of MPD2 and MPU2 on the lower track and ``qb`` to the gate of MPD1 and MPU1 on the upper one;
- the pull-up row ``q | MPU1 | vdd | MPU2 | qb`` in the nwell, on the same gate lines as the pull-down row;
- the nwell tap under the ``vdd`` rail.

The drains of each inverter are joined on met1. The bitlines and ``vss`` run on met2 over the full cell height, so cells stacked in a column join them by abutment. The nwell, the poly word line, the met1 rails and the met2 lines reach the cell edge to join their neighbours. Every other shape keeps half its spacing to the edge, and the implants that Magic grows around diffusion stay inside the cell.

.. figure:: sram_6t.png
   :width: 160px

   The bit cell, rendered from its GDS with the kit's KLayout layer properties by ``make views`` (``layout/render.py``).

The bounding box of the GDS is 1.470 um wide and 4.665 um high (6.858 um\ :sup:`2`), so the sense amplifier pitch of two cells is 2.940 um. The width is set by the pull-up row, which its own nwell must enclose at the cell edge. The budget is given below.

.. list-table::
   :header-rows: 1

   * - Item
     - Rule
     - um
   * - nwell enclosure of P diffusion, both sides
     - difftap.8
     - 2 x 0.18
   * - diffusion enclosure of the end contacts
     - licon.5a
     - 2 x 0.04
   * - three diffusion contacts (q, vdd, qb)
     - licon.1
     - 3 x 0.17
   * - contact to gate, four places
     - licon.11
     - 4 x 0.055
   * - two gates
     - poly.1a
     - 2 x 0.15
   * - total
     -
     - 1.47

The pass gate legs need 1.41 um (half of difftap.3 at each edge, two legs of 0.42, and a 0.15 poly line between the legs with poly.4 on each side), so they fit under the pull-up row. The height is set by the vertical stack, whose budget is given below.

.. list-table::
   :header-rows: 1

   * - Item
     - Rule
     - um
   * - cell edge to the substrate tap (half spacing, implant margin)
     - difftap.3
     - 0.135
   * - substrate tap, as high as its contact
     - licon.1
     - 0.17
   * - tap to word line poly contact, held by the li over both
     - li.3, li.5 (licon.9 needs 0.235)
     - 0.25
   * - word line poly contact
     - licon.1
     - 0.17
   * - poly contact to the legs
     - licon.14
     - 0.19
   * - bitline contact with enclosure and gate spacing
     - licon.5a, licon.1, licon.11
     - 0.265
   * - word line (pass gate length)
     - poly.1a
     - 0.15
   * - full leg width beyond the pass gate
     - poly.7
     - 0.25
   * - notch between the legs and the pull-down row
     - difftap.3
     - 0.27
   * - pull-down row (MPD width)
     -
     - 0.84
   * - cross-coupling, contact to diffusion, two tracks, contact to P diffusion
     - licon.14, licon.1, li.3, licon.9
     - 0.935
   * - pull-up row (MPU width)
     -
     - 0.42
   * - P diffusion to the nwell tap
     - difftap.3
     - 0.27
   * - nwell tap, as high as its contact
     - licon.1
     - 0.17
   * - nwell enclosure of the tap
     - difftap.10
     - 0.18
   * - total
     -
     - 4.665

3. Sign-off
===========

The schematic netlist was built with ``make build/netlist/sram_6t.spice`` and the layout with ``make build/gds/sram_6t.gds``. ``HOME=$PWD/build/home signoff run signoff/sense_amp.toml --only drc,lvs,pex`` gave the results below for ``sram_6t``.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc
     - pass, no violation in the kit's KLayout deck or in Magic's full rules
   * - lvs
     - pass, 6 devices and 5 ports match
   * - pex
     - pass, 3.90 fF of wiring (``sram_6t.wiring_fF``)
   * - area
     - 6.858 um\ :sup:`2` (``sram_6t.area_um2``)

Abutment was checked outside the sign-off tool on a flattened 3 x 3 tile: one row of two plain copies and one copy mirrored in x, with a row mirrored in y above it and another below it. The tile had no violation in Magic's full rules or in the kit's KLayout deck. The extracted netlist used in section 4 was written by ``signoff extract signoff/sense_amp.toml sram_6t``.

4. Read current
===============

The testbench holds ``bl``, ``blb`` and ``wl`` at VDD with the cell storing ``q`` = 0, and reports the current drawn out of the ``bl`` source as ``read_ua``. The operating point has two stable states, so a ``.nodeset`` starts the solver in the ``q`` = 0 state. The bench also reports the level of ``q`` during the read (``q_mv``) and ``qb`` as a share of VDD, which was 1 in every run, so every run held the intended state.

The read currents on the RC-extracted netlist are listed below. Each was made by ``HOME=$PWD/build/home signoff sim signoff/sense_amp.toml cell_read --corner C -j 1 --out build/cell_read_C`` with the corner named in the row. The schematic column comes from the same command with ``--schematic`` added.

.. list-table::
   :header-rows: 1

   * - Corner (C)
     - Process, VDD, temperature
     - read_ua, extracted
     - q_mv, extracted
     - read_ua, schematic
   * - tt
     - tt, 1.8 V, 27 C
     - 131.49
     - 171.84
     - 133.05
   * - ss_hot
     - ss, 1.5 V, 125 C
     - 56.92
     - 129.61
     - 57.38
   * - ff_cold
     - ff, 1.5 V, -40 C
     - 115.73
     - 133.76
     - 117.45

The extracted figures are 0.8% to 1.5% below the schematic ones, and the extracted netlist adds the resistance of the bitline contact stack, the pass gate legs and the ``vss`` path. The ff_cold figure is below tt because that corner runs at 1.5 V.

5. Hand check
=============

During the read the pass gate is saturated, with its source at ``q``, and the pull-down is in the linear region with ``q`` as its drain voltage. Both carry the same current. A unified short-channel model, I = k' (W/L) (Vgt Vmin - Vmin\ :sup:`2`/2) with Vmin the least of Vgt, Vds and Vdsat, was fitted to the kit's tt model of one ``nfet_01v8`` (W 0.42 um, L 0.15 um) at 27 C from ngspice DC sweeps. The constants are listed below.

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - From
   * - Vt
     - 0.742 V
     - peak-gm extrapolation at Vds = 50 mV
   * - Vt, source 0.17 V above body
     - 0.777 V
     - the same sweep with the body at -0.17 V
   * - k'
     - 145 uA/V\ :sup:`2`
     - 20.9 uA at Vgs = 1.8 V, Vds = 50 mV
   * - Vdsat
     - 0.603 V
     - 184.9 uA at Vgs = Vds = 1.8 V

With W/L = 2.8 for the pass gate and 5.6 for the pull-down, equal currents give

   405 uA/V\ :sup:`2` x ((1.023 - Vq) 0.603 - 0.182) = 810 uA/V\ :sup:`2` x (1.058 Vq - Vq\ :sup:`2`/2)

where 1.023 V is VDD less the raised Vt of the pass gate and 1.058 V is VDD less the Vt of the pull-down. Then Vq = 0.171 V and the read current is 405 uA/V\ :sup:`2` x (0.435 - 0.603 x 0.171) V\ :sup:`2` = 135 uA. This is 2.4% above the 131.49 uA of the extracted netlist at tt and 1.2% above the schematic, and the hand ``q`` level of 171 mV agrees with the simulated 172 mV. Vdsat was fitted at Vds = 1.8 V, whereas the pass gate sees about 1.63 V, so channel-length modulation leaves the simulated current slightly lower. The extracted netlist also adds wiring resistance.

6. Noise and write margins
==========================

The testbench ``benches/cell_margins.sp`` forces one storage node through a 1 mOhm resistor from a swept source and reads the other, so that one inverter's transfer curve is taken while the source overdrives the other. The resistor is 1 TOhm for the free node, and the two sweeps give the two curves of a butterfly. It runs with the word line low (hold) and with the word line and both bit lines at VDD (read). ``benches/butterfly.tcl`` turns each butterfly by 45 degrees and takes the static noise margin as the side of the largest square in the smaller lobe (the method of Seevinck, List and Lohstroh). The same deck then holds ``q`` high and sweeps ``bl`` down with the word line high, and the write margin is the ``bl`` level at which ``q`` falls through half the supply.

The figures below were made by ``HOME=$PWD/build/home signoff sim signoff/sense_amp.toml cell_margins --corner C --samples 0 -j 1 --out build/cm_C`` on the RC-extracted cell, and with ``--schematic`` added for the schematic columns. The rows cell_hold_snm, cell_read_snm and cell_write_margin of ``signoff/sense_amp.toml`` hold each margin above zero at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hold SNM (mV), extracted / schematic
     - Read SNM (mV), extracted / schematic
     - Write margin (mV), extracted / schematic
   * - tt, 1.8 V, 27 C
     - 730.8 / 702.7
     - 437.8 / 412.7
     - 638.4 / 643.4
   * - ss_hot, 1.5 V, 125 C
     - 626.0 / 612.1
     - 387.0 / 376.5
     - 406.9 / 407.0
   * - ff_cold, 1.5 V, -40 C
     - 649.4 / 629.2
     - 368.6 / 353.1
     - 515.1 / 519.2

The two lobes of every butterfly agree within 0.15 mV, as a cell of two equal inverters should. The read margin is about 60% of the hold margin, set by the read disturb of ``q`` (172 mV at tt, section 4) against the trip point of the other inverter. The cell is writable at every corner, with the least margin at ss_hot, where the pass gate is weakest against the pull-up.

``tests/butterfly.test`` holds the margin script to hand figures on ideal inverters that switch fully at a trip point, whose lobes are rectangles: trips at 0.6 V and 0.9 V of 1.8 V give lobes of 600 mV and 900 mV, in either order, and trips at half of 1.5 V give 750 mV, each within the 5 mV step of the sweep. A missing curve, a value that is not a number or a line of three columns gives no margin.

7. Not yet run
==============

Hold leakage and the margins under mismatch were not run. The read current has no binding row in the specification table; the stretch row cell_read_current prints it at the three corners.
