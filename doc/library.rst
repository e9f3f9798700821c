tocml library
=============

tocml is a library of MOS current-mode logic cells for IHP SG13G2, drawn for the 1.2 V thin-oxide devices and placed in rows of their own. Every logic signal is a differential pair of nets ``X`` and ``X_N``, and inversion is an exchange of the two nets. One bias cell per block sets the tail current of every gate through the net VBN, and powers the block down through PDN.

Signals
-------

.. list-table::
   :header-rows: 1
   :widths: 35 25 40

   * - Quantity
     - Value
     - Note
   * - Supply VDD
     - 1.20 V, 1.08 V at ss
     - one supply
   * - Input levels
     - VDD - 0.25 V and VDD
     - as driven by the logic check and the benches
   * - Output 0 and 1
     - at most VDD - 0.25 V, at least VDD - 0.05 V
     - as judged by the logic check
   * - Single-ended swing
     - 0.30 VDD nominal, at least 0.25 V
     - set by the replica in ``tocml_bias_1``
   * - Differential swing
     - 0.72 V peak to peak nominal
     - twice the single-ended swing, from -0.36 V to +0.36 V
   * - Unit tail
     - sg13_lv_nmos, W 4 um, L 0.5 um
     - 120 uA at tt
   * - Pair devices
     - sg13_lv_nmos, W 8 um, L 0.13 um in cells of one level, W 12 um in cells of two levels
     - fingers of 2 um
   * - Load
     - rppd, w 0.5 um, l 5.63 um
     - 3.0 kOhm at tt

Template
--------

Every cell follows ``template.toml``, which the generators, the tests and the block flow read. ``tocml.conform`` checks each drawn cell against it when the views are written.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Item
     - Value
   * - Site
     - ``tocml_site``, 0.48 um by 7.56 um, symmetric in Y
   * - Tracks
     - 0.48 um in X from 0.24 um, 0.42 um in Y from 0.21 um
   * - Rails
     - Metal1, 0.9 um wide, centred on the top (VDD) and bottom (VSS) edges
   * - VBN and PDN
     - Metal3, 0.3 um wide, across the cell on tracks 2 (y = 1.05 um) and 15 (y = 6.51 um)
   * - Differential pins
     - Metal2 on adjacent vertical tracks, ``X`` left of ``X_N``
   * - Wells and implants
     - NWell from y = 5.88 um to 0.6 um above the top edge, pSD 0.45 um each side of the bottom edge, both 0.31 um beyond the cell's sides
   * - Taps
     - a ptap strip under VSS and an ntap strip under VDD in every cell, one contact a site

VBN and PDN are 0.3 um wide so that a one-site fill cell meets the Metal3 minimum area. Each therefore also blocks the Metal3 tracks next to it for the router.

Cells
-----

.. list-table::
   :header-rows: 1
   :widths: 20 30 10 15 25

   * - Cell
     - Function
     - Sites
     - Area, um2
     - Note
   * - ``tocml_buf_1``
     - Y = A
     - 17
     - 61.69
     - one tail
   * - ``tocml_tie_1``
     - Y = 1
     - 17
     - 61.69
     - one tail, the buffer's layout with its gates tied
   * - ``tocml_carry2_1``
     - W = A1 (B1 + B0), V = A1 (B1 + A0)
     - 97
     - 351.99
     - two tails, pairs of 12 um
   * - ``tocml_dlat_1``
     - Q = D while CLK is 1, held while CLK is 0
     - 48
     - 174.18
     - one tail, pairs of 12 um
   * - ``tocml_and2_1``
     - Y = A B
     - 35
     - 127.01
     - one tail, pairs of 8 um
   * - ``tocml_xor2_1``
     - Y = A xor B
     - 48
     - 174.18
     - one tail, pairs of 12 um
   * - ``tocml_mux2_1``
     - Y = S ? A1 : A0
     - 48
     - 174.18
     - one tail, pairs of 12 um
   * - ``tocml_drv_1``
     - Y = A, open drains
     - 17
     - 61.69
     - one tail, pairs of 8 um, no loads; drives a line into exactly one ``tocml_term_1``
   * - ``tocml_term_1``
     - termination
     - 16
     - 58.06
     - 3.0 kOhm from A and A_N to VDD, driven only by a ``tocml_drv_1``
   * - ``tocml_cmos2cml_1``
     - Y = A, A at CMOS levels
     - 24
     - 87.09
     - one tail, a NAND with PDN and an inverter before a pair of 8 um
   * - ``tocml_cml2cmos_1``
     - Y = A, Y at CMOS levels
     - 24
     - 87.09
     - one tail, a pair of 8 um into a PMOS mirror, two inverters
   * - ``tocml_bias_1``
     - VBN, power-down on PDN
     - 222
     - 805.59
     - one per block, at most 128 unit tails on its VBN
   * - ``tocml_tap_1``
     - taps
     - 1
     - 3.63
     - CLASS CORE WELLTAP
   * - ``tocml_fill_1``, ``_2``, ``_4``, ``_8``
     - fill
     - 1, 2, 4, 8
     - 3.63 to 29.03
     - CLASS CORE SPACER

Bias cell
---------

``tocml_bias_1`` holds a replica half circuit of the deepest stack: a load, an upper and a lower pair device of W 8 um with their gates at VDD, and a unit tail on VBN. An amplifier sets VBN so that the replica's load drops the same voltage as the upper three of ten rppd units of a divider from VDD, that is 0.30 VDD. Two losses of the first cell are removed, so the drop reaches 0.30 VDD within 3 mV with nominal devices at every corner and temperature.

* The divider's foot switch is W 16 um, L 0.13 um. Its drop is 0.3 of the loss of the reference, and it is now 1.5 to 2.3 mV, a loss of 0.5 to 0.7 mV. The first switch (W 2 um, L 0.5 um) dropped 24 to 53 mV.
* The amplifier is symmetric. The input pair (W 8 um, L 2 um) works into two PMOS diodes, so both of its drains stand at the same voltage, and PMOS mirrors (half size) and an NMOS mirror (W 0.8 um, L 4 um) bring the two currents to VBN. In the five-transistor stage of the first cell, the input pair's common mode of 0.70 VDD left both input devices near the triode region, with a gain of 4 to 25, and its two drains differed by up to 0.1 V, an error of up to 12 mV.

The amplifier is biased by a mirror from four rppd units, so the cell has no state without current. Two MOS capacitors of W 12 um, L 4 um load VBN and hold the loop stable with no tails on it.

With PDN low, an NMOS switch opens the foot of the divider, another opens the amplifier's bias, a PMOS switch opens the sources of the PMOS devices, and an NMOS pulls VBN to VSS. Every tail on VBN then carries only leakage.

The NMOS devices of the bias cell stand in one row along the cell. Above them, the rppd units lie in two rows on the left, and the PMOS devices form a second row on the right, over the two capacitors. RL and RD1 meet VDD through one strap. The replica's current and the divider's current reach their drains in Metal1 from the rppd heads, with no via on the way, and the amplifier senses rep at the head of RL, where no current flows, because a single via cut of about 9 Ohm in the replica's path would move its drop by about 1 mV.

VBN may drive at most 128 unit tails. The loop was checked at 0 and 128 tails.

Carry cell
----------

``tocml_carry2_1`` combines two groups of the recoded carry scheme of "A Novel Area-Efficient Binary Adder" (Furber and Liu). An ``A`` input is the not-kill term of a group and a ``B`` input its generate term, and index 1 is the more significant group. ``V`` is the combined not-kill term and ``W`` the combined generate term. The cell is two multiplexers that share their data inputs, W = B0 ? A1 : B1 and V = A0 ? A1 : B1, each a two-level gate on one unit tail with the select pair below and the pairs of A1 and B1 above.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Note
   * - ``A1``, ``A1_N``
     - input
     - not-kill of the upper group, a data pair of both multiplexers, 46.6 fF at tt
   * - ``B1``, ``B1_N``
     - input
     - generate of the upper group, a data pair of both multiplexers, 54.6 fF at tt
   * - ``A0``, ``A0_N``
     - input
     - not-kill of the lower group, the select of V, 21.1 fF at tt
   * - ``B0``, ``B0_N``
     - input
     - generate of the lower group, the select of W, 21.0 fF at tt
   * - ``W``, ``W_N``
     - output
     - A1 (B1 + B0)
   * - ``V``, ``V_N``
     - output
     - A1 (B1 + A0)

The multiplexers equal Eq. 2 of the paper on every code in which each group's generate term implies its not-kill term (B1 implies A1 and B0 implies A0, nine codes). They differ from it on the three codes with B1 = 1, A1 = 0 and A0 B0 = 0, which a tree never forms, because its first layer makes G = a b and not-kill = a + b and every carry cell keeps the relation. A block must keep it too, so never drive a carry cell from anything else. The Verilog model and the Liberty function are Eq. 2, every arc is positive unate, and ``legal`` in ``signoff/tocml.toml`` holds both groups to the relation. ``tocml/carry.py`` holds both forms.

The data inputs reach the outputs in 64 to 75 ps at tt with 10 fF on each output, and the selects in 116 to 128 ps, because a select moves the common node of both upper pairs (``benches/delay.sp``). The Liberty tables hold every arc's slowest side state.

Latch
-----

``tocml_dlat_1`` is the usual CML latch, transparent while CLK is 1. The clock pair is the lower level on one unit tail. CLK steers the tail into the tracking pair, whose gates are D and D_N, and CLK_N into the cross-coupled holding pair, whose gates are Q and Q_N. All three pairs are W 12 um, the holding pair from the study under Pair widths. The layout is one multiplexer of the carry cell (``tocml/mux.py``), with the holding gates wired back to the outputs on Metal3.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Pin
     - Direction
     - Note
   * - ``D``, ``D_N``
     - input
     - data, the tracking pair, 25.5 and 23.9 fF at tt
   * - ``CLK``, ``CLK_N``
     - input
     - clock, the lower pair, 20.7 fF at tt
   * - ``Q``, ``Q_N``
     - output
     - the state, ``IQ``

The latch has no reset. Its Liberty view is a ``latch`` group with setup and hold of D and D_N against the closing edges of CLK and CLK_N and the least pulse of each clock pin (see Latch timing), and ``signoff`` starts its logic check from Q low, the state that Liberty calls 0 (``start`` in ``signoff/tocml.toml``). A flip-flop is two latches on exchanged clock nets, as in the divide-by-two of ``rowtest``.

Gates
-----

``tocml_and2_1``, ``tocml_xor2_1`` and ``tocml_mux2_1`` are each one multiplexer of the carry cell on one unit tail, drawn on the latch's floor plan (``cells/mux2.py``). The lower pair steers the tail into one of two upper pairs, and the nets on the upper gates make the function.

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 24 12 12

   * - Cell
     - Lower pair
     - Upper pair while it is 1
     - Upper pair while it is 0
     - Pairs
     - Built as
   * - ``tocml_and2_1``
     - B
     - A
     - B itself
     - 8 um
     - B ? A : B
   * - ``tocml_xor2_1``
     - B
     - A, nets exchanged
     - A
     - 12 um
     - B ? A_N : A
   * - ``tocml_mux2_1``
     - S
     - A1
     - A0
     - 12 um
     - S ? A1 : A0

The usual CML AND2 drains its lower B_N device straight into Y. In ``tocml_and2_1`` that device feeds an upper pair whose gates are B and B_N, so both lower devices sit under an upper pair, and the current that the off lower device still carries while B is 1 flows mostly into Y_N, away from the high level of Y. The design review's AND2 of the usual form gave a high level 44 mV under VDD at tt, 1.20 V and 125 C with 12 um pairs (48.5 mV at the worst of 30 mismatch samples), close to the limit of 50 mV. This form passes every margin with 8 um pairs (see Pair widths). The cost is a second gate on B, so B loads its driver about twice as much as A.

OR and NOR need no cell of their own. An AND2 with A_N and B_N on its A and B pins (and A and B on A_N and B_N) gives A + B on Y_N and the NOR on Y, which is how a block forms a group's not-kill term. XNOR is the XOR2 with Y and Y_N exchanged.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Cell
     - Pin
     - Capacitance at tt, fF
   * - ``tocml_and2_1``
     - A, A_N; B, B_N
     - 17.7, 16.4; 31.5, 36.0
   * - ``tocml_xor2_1``
     - A, A_N; B, B_N
     - 33.6, 33.1; 21.0, 21.0
   * - ``tocml_mux2_1``
     - A0, A0_N; A1, A1_N; S, S_N
     - 31.3, 30.2; 25.6, 24.2; 21.1, 21.1

The lower inputs are the slow arcs, as in the carry cell, because they move the common nodes of both upper pairs. The entries of the Liberty at 60 ps and 10 fF are below, rise and fall of Y.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Arc
     - tt
     - ss
   * - AND2, A to Y
     - 58.6 and 54.5 ps
     - 65.8 and 60.5 ps
   * - AND2, B to Y
     - 52.5 and 91.8 ps
     - 60.4 and 105.9 ps
   * - XOR2, A to Y
     - 59.5 and 57.4 ps
     - 66.2 and 63.8 ps
   * - XOR2, B to Y
     - 122.6 and 127.8 ps
     - 141.5 and 149.0 ps
   * - MUX2, A0 or A1 to Y
     - 75.2 and 65.3 ps
     - 85.3 and 73.9 ps
   * - MUX2, S to Y
     - 122.7 and 128.0 ps
     - 141.7 and 149.1 ps

Every arc of the XOR2 and the arcs from S are ``non_unate``, because each edge of such an input moves Y either way, depending on the other inputs. Each table of such an arc holds the slower of the two input edges that give that edge of the output, over every legal side state, and the arcs check of ``signoff`` simulates them like the others.

Line driver and termination
---------------------------

A long line is driven by ``tocml_drv_1`` and ended at its far end by ``tocml_term_1``. The driver is the buffer without its loads, one unit tail and a pair of 8 um with open drains on Y and Y_N. The termination holds the two loads, rppd of 3.0 kOhm (the library's load, W 0.5 um, L 5.63 um) from A and from A_N to VDD. The swing at the far end is therefore I R, as at any output, and the line's capacitance charges through the termination. Every other output already has its own loads, so a termination there would halve its swing, which is why only the driver may feed one.

The connection rule is part of every block netlist generator (``tocml/lines.py``, called by ``blocks/rowtest/generate.py``). It refuses a netlist, with its own message for each case, where

* a ``tocml_term_1`` sits on the outputs of a cell other than ``tocml_drv_1``,
* a ``tocml_term_1`` sits on a block input, because PDN cannot stop the current of an off-chip source through its loads (120 uA against the standby limit of 200 nA),
* a ``tocml_term_1`` is not on exactly the output pair of one driver, or
* a driver's pair ends in no termination, or in two or more.

The nets of a pair may be exchanged on the way, since that is an inversion. Off-chip CML signals are not taken in this way; an off-chip input comes in at CMOS levels through ``tocml_cmos2cml_1``. Any number of CML inputs may hang on a line beside its termination.

The driver has logic, so ``signoff`` checks its logic, Liberty and arcs like any cell. Its fixture in ``signoff/tocml.toml`` puts a ``tocml_term_1`` on its outputs beside the bias cell, and its Liberty is characterised with that termination and no line, so its tables give the delay to a termination at the driver. The termination has no logic and no Liberty, and its stated bench is the line bench.

The line bench (``benches/line.sp``) drives a pair of 500 um lines from a ``tocml_drv_1``, with its inputs at 0.25 V, into a ``tocml_term_1`` and a ``tocml_buf_1`` whose outputs carry 10 fF. Each line is twenty pi sections of Metal3 at its least width of 0.2 um, 1.543 Ohm/um and 0.183 fF/um (771.5 Ohm and 91.5 fF a line). These are the correlated figures of the ihp-sg13g2 platform of the flow (``setRC.tcl``), which are higher than those of the kit's technology LEF (0.515 Ohm/um and 0.092 fF/um without coupling), so the bench is the slower of the two. The values do not follow the corner or the temperature. The project row ``swing_line`` requires at least 250 mV at the buffer's input at -40, 25 and 125 C on both corners, and the bench prints the line's delay from the driver's input to the buffer's input, the slower of both nets and both edges.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Temperature
     - Swing at the far end
     - Line delay
     - Driver's tail current
   * - tt
     - -40, 25, 125 C
     - 358.4, 350.8, 330.2 mV
     - 274.7, 273.1, 269.2 ps
     - 122.7, 122.0, 120.3 uA
   * - ss
     - -40, 25, 125 C
     - 326.9, 323.3, 311.6 mV
     - 298.7, 298.5, 298.0 ps
     - 100.8, 100.2, 98.9 uA

These figures are from ``signoff sim signoff/tocml.toml line`` on the extracted driver, termination, buffer and bias cell at commit b41fbc7, and the delays from the same command at commit c493baf with the transient's steps of at most 10 ps that the deck takes. Against the earlier steps of 1 ps they moved by at most 0.06 ps. At 25 C the swing is 0.96 times I R at tt (350.8 against 122.0 uA times 2998 Ohm) and 0.94 times at ss, because the line's 93 mV of drop takes the driver's on-side drain close to the triode region. The delay is mostly the termination's 3 kOhm charging the line's 91.5 fF and the buffer's input, since the line's own RC is about 70 ps end to end. The driver's Liberty gives 45.2 and 43.0 ps (rise and fall at tt, 60 ps and 10 fF) with the termination at its outputs. A routed line adds its parasitics in static timing after that load, which only approximates a far-end termination, so the bench's figure is the one to use for a line of this length.

Converters
----------

Signals enter a block at CMOS levels through ``tocml_cmos2cml_1`` and leave through ``tocml_cml2cmos_1``. Both read PDN at CMOS levels, as the bias cell does, and their CMOS stages sit in an NWell pocket of their own above the pair's row, drawn as the bias cell's PMOS are (``tocml/cmos.py``).

``tocml_cmos2cml_1`` drives one pair of 8 um on a unit tail, with the library's loads, from complementary CMOS levels. A NAND of A and PDN gives ``an`` and an inverter after it gives ``ab``, and the pair's gates are ``ab`` (on the side of Y_N) and ``an``, so Y = A. While PDN is low the NAND holds ``an`` at VDD and ``ab`` at VSS whatever A does, so neither CMOS stage draws crowbar current even with A floating, and the tail is off with VBN. Its input A is a single CMOS pin (3.8 fF at tt), and its outputs are an ordinary CML pair at the library's levels.

``tocml_cml2cmos_1`` takes a CML pair into an 8 um pair on a unit tail that works into a PMOS mirror (W 2 um each). The mirror's output ``amp`` swings between the tail node, 0.20 to 0.43 V over the corners and temperatures, and about 0.1 V under VDD, so the first inverter has a wide PMOS (2 um) and a narrow NMOS (0.5 um) to switch well above the low level, and the second inverter drives Y from rail to rail. While PDN is low, two PMOS of 0.3 um pull ``amp`` and the mirror's gates to VDD, so Y is 1, no gate floats, and no inverter draws crowbar current. Its inputs load a driver unequally, 11.9 fF on A and 26.1 fF on A_N at tt, because A_N's device drains ``amp``, which swings about 0.7 V.

The Liberty gives the converters' CMOS pins CMOS levels, through ``levels`` of each ``[[cell]]`` in ``signoff/tocml.toml``: A of the CMOS-to-CML converter is driven from 0 to VDD, and the logic check of ``signoff`` judges Y of the CML-to-CMOS converter as 0 at 0.1 VDD or lower and 1 at 0.9 VDD or higher. A pin without a complement is timed alone, at 50 % of its own levels like every other pin.

.. list-table::
   :header-rows: 1
   :widths: 34 33 33

   * - Arc, entry at 60 ps and 10 fF
     - tt, rise and fall
     - ss, rise and fall
   * - CMOS-to-CML, A to Y
     - 118.1 and 177.4 ps
     - 142.2 and 250.6 ps
   * - CMOS-to-CML, A to Y_N
     - 180.2 and 190.0 ps
     - 244.7 and 289.4 ps
   * - CML-to-CMOS, A or A_N to Y
     - 241.7 and 189.0 ps
     - 411.4 and 244.2 ps

Both converters are slow against the gates. The CMOS-to-CML converter's Y_N rises only once ``ab`` has fallen, two CMOS stages after A, and the 0.5 um NMOS of the inverter pulls down the 8 um gate of the pair (a slew of 165 ps at tt). The CML-to-CMOS converter's output rises only as the mirror charges ``amp`` with the tail current. Neither has a delay row, and their sizes are those of the first design; a wider inverter in the CMOS-to-CML converter is the likely cure for its slow edge, but it has not been measured.

The standby of ``tocml_cml2cmos_1`` was compared with the leakage of its devices that are off with a voltage across them (``tests/test_converters.py``, tt and 125 C, on the schematic): 59.03 nA for the cell against 58.96 nA for the tail (53.06 nA), the first inverter's PMOS (5.22 nA) and the second inverter's NMOS (0.68 nA), each simulated alone. That comparison is made at an operating point, where the pull-ups are not needed, since ``amp`` settles high through the mirror's leakage even without them. The standby deck, which enters standby by a transient from the active state, is the check that needs them.

Pair widths
-----------

The pairs of a cell with two levels are as narrow as every margin of the cells drawn with them allows, and the latch's holding pair as narrow as every margin of the latch allows. Each width is a template item: ``stacked_pair_w`` for the carry cell, the XOR2 and the MUX2, ``holding_pair_w`` for the latch's holding pair and ``and2_pair_w`` for the AND2. The cells are measured at 8, 12 and 16 um in the cases of the margin bench (``benches/margin.py``), with every input at a swing of 0.25 V. At each width the carry cell and the gates take that width for all of their pairs, and the latch for its holding pair, with its clock and tracking pairs at 12 um.

Each cell is simulated once at each width. Its drawn width is measured by the margin bench, which ``signoff run`` runs on the extracted cells, because the rows of the specification hold on extracted netlists. ``make study`` runs ``benches/width_study.py``, which simulates the schematics of the cells and the bias cell at the other widths and writes their figures to ``build/width_study/figures.txt``. A cell is left out of the study at its drawn width. The study packs the widths that remain into as few runs as it can, each cell at most once a run, because every run expands the kit's models for every cell of the deck, and that took most of a small run's time (0.34 s of 0.39 s for a sweep of the AND2 alone). Its first run holds the carry cell, the latch, the XOR2 and the MUX2 at 8 um with the AND2 at 12 um, and its second every cell at 16 um. After ``signoff run``, the ``signoff`` target runs ``benches/width_study.py --judge`` on the margin bench's log of that run (``build/signoff/tocml/spec/margin/tt/command.log``). The judge prints every cell at every width with the netlist that its figures come from, and fails unless the template draws, for each item, the narrowest width that meets every bound of every cell drawn with it. It also fails on a missing or garbled log or file, on a figure missing from either, and on a file that holds a cell at its drawn width, which was written for another template.

In the margin bench each mismatch sample, and the nominal devices of each case, take two runs of the swing deck. The first sweeps the carry cell and the gates through their sixteen codes, and the second runs the latch's transient with only the bias cell beside it, in steps of 100 ps. On the extracted cells the gates' devices made that transient several times slower. On the schematic they cost less than the second expansion of the netlist, so the study sweeps and runs the transient in one run, which took 0.63 s against 0.40 and 0.37 s for the two. Against the study of two runs a sample in the run of ``.ci/run`` at 6f20d51, the 62 figures of the packed study of one run a sample moved by 0.013 mV at most. A run leaves the other cells out through the deck's parameters (``with_carry2``, ``with_latch``, ``with_and2``, ``with_xor2``, ``with_mux2``, and ``with_others`` for the buffer, the tie and the converters). ngspice expands a cell that is left out before it drops it, so the cell still takes its turn in the mismatch draws, and every cell draws the same values as in one run of the whole deck. The bias cell draws the same values in both runs of a sample. Every operating point of the deck starts with gmin stepping (``.option noopiter``), because the plain Newton start failed after its 100 iterations in each run that was checked.

These runs were compared with the earlier form, one run of the whole deck for each sample with 50 ps steps and a plain Newton start. ``benches/margin.py`` at commit c493baf and at commit 48a4ab0 was run on the same extracted cells, and the 87 figures of the two logs agree within 0.014 mV (``dlat_hot_mv``, 309.781 mV against 309.767 mV), with every count equal. On the schematic, ``benches/width_study.py`` at the same two commits gave the latch with an 8 um holding pair, whose levels still drift at the end of a holding state, a least swing over 30 samples at the low supply of 187.374 mV and 187.136 mV. Steps of 200 ps moved that sample (seed 17) by 0.98 mV against 50 ps, so the step is 100 ps.

The swing bench itself keeps every cell and 50 ps steps, and its operating points also start with gmin stepping. ``signoff sim signoff/tocml.toml swing`` at commit c493baf and at commit 148083d printed the same 1258 values in its 37 runs, within 1.3 parts in a million.

.. list-table:: Carry cell, every pair
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Case
     - 8 um
     - 12 um, extracted
     - 16 um
     - Bound
   * - least swing, ss, 1.08 V, 125 C
     - 278.7 mV
     - 296.3 mV
     - 305.1 mV
     - at least 250 mV
   * - same, least of 30 mismatch samples
     - 262.5 mV
     - 279.4 mV
     - 289.2 mV
     - at least 250 mV
   * - least swing, tt, 1.08 V, 125 C, best-case rppd
     - 260.1 mV
     - 281.3 mV
     - 292.4 mV
     - at least 250 mV
   * - same, least of 30 mismatch samples
     - 243.9 mV
     - 266.5 mV
     - 277.5 mV
     - at least 250 mV
   * - high level under VDD, ss, 1.08 V, 125 C, worst of 30 samples
     - 28.6 mV
     - 20.0 mV
     - 15.9 mV
     - at most 50 mV
   * - high level under VDD, tt, 1.20 V, 125 C, worst of 30 samples
     - 45.7 mV
     - 34.0 mV
     - 27.3 mV
     - at most 50 mV

.. list-table:: Latch, holding pair
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Case
     - 8 um
     - 12 um, extracted
     - 16 um
     - Bound
   * - least swing, ss, 1.08 V, 125 C
     - 275.5 mV
     - 298.1 mV
     - 306.3 mV
     - at least 250 mV
   * - same, least of 30 mismatch samples
     - 256.2 mV
     - 272.3 mV
     - 290.9 mV
     - at least 250 mV
   * - least swing, tt, 1.08 V, 125 C, best-case rppd
     - 230.1 mV
     - 278.3 mV
     - 292.3 mV
     - at least 250 mV
   * - same, least of 30 mismatch samples
     - 187.1 mV
     - 254.5 mV
     - 276.8 mV
     - at least 250 mV
   * - high level under VDD, ss, 1.08 V, 125 C, worst of 30 samples
     - 32.2 mV
     - 18.4 mV
     - 13.4 mV
     - at most 50 mV
   * - high level under VDD, tt, 1.20 V, 125 C, worst of 30 samples
     - 81.2 mV
     - 34.8 mV
     - 24.5 mV
     - at most 50 mV
   * - samples that lose their state when D flips, of 90
     - 0
     - 0
     - 0
     - none

.. list-table:: Gates, every pair, at 8 um
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Case
     - AND2, extracted
     - XOR2
     - MUX2
     - Bound
   * - least swing, ss, 1.08 V, 125 C
     - 294.2 mV
     - 278.7 mV
     - 278.7 mV
     - at least 250 mV
   * - same, least of 30 mismatch samples
     - 277.4 mV
     - 263.8 mV
     - 268.7 mV
     - at least 250 mV
   * - least swing, tt, 1.08 V, 125 C, best-case rppd
     - 281.9 mV
     - 260.1 mV
     - 260.1 mV
     - at least 250 mV
   * - same, least of 30 mismatch samples
     - 265.8 mV
     - 246.5 mV
     - 250.8 mV
     - at least 250 mV
   * - high level under VDD, ss, 1.08 V, 125 C, worst of 30 samples
     - 28.5 mV
     - 28.1 mV
     - 29.6 mV
     - at most 50 mV
   * - high level under VDD, tt, 1.20 V, 125 C, worst of 30 samples
     - 45.5 mV
     - 45.2 mV
     - 46.9 mV
     - at most 50 mV

At 12 um the gates' least figures are 268.2 mV (XOR2, extracted, low supply, mismatch) and 33.8 mV (MUX2, extracted, high level at tt, 1.20 V and 125 C), and at 16 um 278.0 mV and 27.9 mV.

The XOR2 and the MUX2 are the carry cell's multiplexer with other nets on its gates, so the three are one circuit at DC and differ only in the mismatch values that each instance draws. At 8 um the least swing at the low supply over 30 samples is 243.9 mV for the carry cell, 246.5 mV for the XOR2 and 250.8 mV for the MUX2. The MUX2 alone would pass at 8 um by 0.8 mV on its own draw, while the same circuit misses by up to 6.1 mV on the others, so the study judges a shared item by every cell drawn with it and keeps the MUX2 at 12 um with the others. The AND2 is a different circuit and passes at 8 um with 15.8 mV to spare on the same case, so it has its own item.

The mismatch samples are seeds 1 to 30 of the kit's mismatch models, with the bias cell sampled with the cells. The latch's swing is the least over six states (transparent with D at 1 and at 0, and holding either value with D at and against it), and a sample loses its state when Q and Q_N have crossed at the end of a holding state against D. The count is over the samples of the three mismatch cases. 8 um misses the mismatch case at the low supply in the carry cell, and in the latch the low supply with and without mismatch and the high level at 1.20 V and 125 C. The carry cell, the XOR2 and the MUX2 therefore take 12 um (``stacked_pair_w`` in ``template.toml``), and so does the latch's holding pair (``holding_pair_w``). The AND2 takes 8 um (``and2_pair_w``). The buffer and the tie keep 8 um, and so does the replica, whose pairs stand for the narrowest pair of any cell. The tables are the judge's table for ``make study JOBS=2`` and ``signoff sim signoff/tocml.toml margin``, both run at commit 48a4ab0 on this machine.

Figures
-------

The figures below are from the ``signoff run signoff/tocml.toml`` of the last ``.ci/run`` (the run whose stage times are in ``reports/ci_time.md``), on the extracted netlists of this release, read from its ``spec/values.csv``. Each is the worst over the corners and temperatures that its row names.

.. list-table::
   :header-rows: 1
   :widths: 45 15 15 25

   * - Row
     - Worst
     - Limit
     - Where
   * - swing of ``tocml_buf_1``
     - 315.1 mV
     - at least 250 mV
     - ss, 125 C
   * - swing of ``tocml_tie_1``
     - 329.6 mV
     - at least 250 mV
     - ss, -40 C
   * - swing of ``tocml_carry2_1``, V and W
     - 296.3 mV
     - at least 250 mV
     - ss, 125 C
   * - same, tt, 1.08 V, 125 C, best-case rppd
     - 281.3 mV
     - at least 250 mV
     - project row
   * - same, least of 30 mismatch samples
     - 266.5 mV
     - at least 250 mV
     - project row
   * - same, ss, 1.08 V, 125 C, least of 30 mismatch samples
     - 279.4 mV
     - at least 250 mV
     - project row
   * - high level of ``tocml_carry2_1`` under VDD, worst of 30 samples
     - 34.0 mV
     - at most 50 mV
     - tt, 1.20 V, 125 C
   * - swing of ``tocml_dlat_1``, transparent and holding
     - 298.1 mV
     - at least 250 mV
     - ss, 125 C
   * - same, tt, 1.08 V, 125 C, best-case rppd
     - 278.3 mV
     - at least 250 mV
     - project row
   * - same, least of 30 mismatch samples
     - 254.5 mV
     - at least 250 mV
     - project row
   * - same, ss, 1.08 V, 125 C, least of 30 mismatch samples
     - 272.3 mV
     - at least 250 mV
     - project row
   * - samples of ``tocml_dlat_1`` that lose their state, of 90
     - 0
     - none
     - project row
   * - high level of ``tocml_dlat_1`` under VDD, worst of 30 samples
     - 34.8 mV
     - at most 50 mV
     - tt, 1.20 V, 125 C
   * - swing of ``tocml_and2_1``
     - 294.2 mV
     - at least 250 mV
     - ss, 125 C
   * - same, tt, 1.08 V, 125 C, best-case rppd
     - 281.9 mV
     - at least 250 mV
     - project row
   * - same, least of 30 mismatch samples
     - 265.8 mV
     - at least 250 mV
     - project row
   * - same, ss, 1.08 V, 125 C, least of 30 mismatch samples
     - 277.4 mV
     - at least 250 mV
     - project row
   * - high level of ``tocml_and2_1`` under VDD, worst of 30 samples
     - 45.5 mV
     - at most 50 mV
     - tt, 1.20 V, 125 C
   * - swing of ``tocml_xor2_1``
     - 296.3 mV
     - at least 250 mV
     - ss, 125 C
   * - same, tt, 1.08 V, 125 C, best-case rppd
     - 281.3 mV
     - at least 250 mV
     - project row
   * - same, least of 30 mismatch samples
     - 268.2 mV
     - at least 250 mV
     - project row
   * - same, ss, 1.08 V, 125 C, least of 30 mismatch samples
     - 282.5 mV
     - at least 250 mV
     - project row
   * - high level of ``tocml_xor2_1`` under VDD, worst of 30 samples
     - 32.2 mV
     - at most 50 mV
     - tt, 1.20 V, 125 C
   * - swing of ``tocml_mux2_1``
     - 296.3 mV
     - at least 250 mV
     - ss, 125 C
   * - same, tt, 1.08 V, 125 C, best-case rppd
     - 281.3 mV
     - at least 250 mV
     - project row
   * - same, least of 30 mismatch samples
     - 270.7 mV
     - at least 250 mV
     - project row
   * - same, ss, 1.08 V, 125 C, least of 30 mismatch samples
     - 284.5 mV
     - at least 250 mV
     - project row
   * - high level of ``tocml_mux2_1`` under VDD, worst of 30 samples
     - 33.8 mV
     - at most 50 mV
     - tt, 1.20 V, 125 C
   * - swing of ``tocml_cmos2cml_1``
     - 329.6 mV
     - at least 250 mV
     - ss, -40 C
   * - swing at the far end of a 500 um line from ``tocml_drv_1`` into ``tocml_term_1``
     - 311.6 mV
     - at least 250 mV
     - ss, 125 C, project row
   * - truth table of ``tocml_carry2_1``
     - 0 errors, 3 codes differ from Eq. 2
     - no error, 3 codes
     - tt and ss
   * - replica drop against 0.30 VDD
     - 1.69 mV
     - at most 3 mV
     - ss, -40 C
   * - standby of ``tocml_buf_1``
     - 53.1 nA
     - at most 200 nA
     - tt, 125 C
   * - standby of ``tocml_tie_1``
     - 53.1 nA
     - at most 200 nA
     - tt, 125 C
   * - standby of ``tocml_carry2_1``
     - 105.0 nA
     - at most 200 nA
     - tt, 125 C
   * - standby of ``tocml_dlat_1``
     - 52.5 nA
     - at most 200 nA
     - tt, 125 C
   * - standby of ``tocml_and2_1``
     - 52.0 nA
     - at most 200 nA
     - tt, 125 C
   * - standby of ``tocml_xor2_1``
     - 52.5 nA
     - at most 200 nA
     - tt, 125 C
   * - standby of ``tocml_mux2_1``
     - 52.5 nA
     - at most 200 nA
     - tt, 125 C
   * - standby of ``tocml_term_1``, with its driver's tail
     - 53.1 nA
     - at most 200 nA
     - tt, 125 C
   * - standby of ``tocml_cmos2cml_1``
     - 57.2 nA
     - at most 200 nA
     - tt, 125 C
   * - standby of ``tocml_cml2cmos_1``
     - 59.0 nA
     - at most 200 nA
     - tt, 125 C
   * - standby of ``tocml_bias_1``
     - 131.4 nA
     - at most 200 nA
     - tt, 125 C
   * - standby of 128 bare unit tail devices on VBN
     - 6.14 uA
     - at most 10 uA
     - tt, 125 C
   * - VBN in standby, 128 tails
     - 0.0047 mV
     - at most 50 mV
     - tt, 125 C
   * - VBN overshoot after PDN rises
     - 0.14 %
     - at most 10 %
     - tt, no tails
   * - wake-up after PDN rises
     - 544.3 ns
     - at most 1000 ns
     - ss, 128 bare unit tail devices
   * - buffer swing with 128 tails on VBN
     - 315.1 mV
     - at least 250 mV
     - ss, 128 tails
   * - delay of ``tocml_buf_1``, stretch
     - 47.4 ps
     - at most 35 ps
     - ss
   * - delay of ``tocml_carry2_1``, stretch
     - 149.9 ps
     - at most 45 ps
     - ss
   * - toggle rate of a buffer chain, stretch
     - 1.46 GHz
     - at least 5 GHz
     - ss
   * - input rate of a divide-by-two of two latches, stretch
     - 1.76 GHz
     - at least 5 GHz
     - ss

The tails on VBN in the bias and standby rows are bare unit tail devices with their drains held 0.4 V under VDD, not cells. A load of 128 cells wakes later and draws more current in standby than these figures.

The replica's drop lies within 0.4 mV of 0.30 VDD at tt (-40, 25 and 125 C), 1.48 to 1.69 mV under it at ss, and 0.61 mV under it at tt, 1.08 V and 125 C. The carry cell draws 242.7 uA at tt and 25 C and 196.4 uA at ss and 125 C, two tails. The latch draws 121.3 uA at tt and 25 C and 98.2 uA at ss and 125 C, one tail, and its swing is 343.9 mV at tt and 25 C. The static power of ``tocml_buf_1`` in its Liberty is 146.7 uW at tt and 107.0 uW at ss, and that of ``tocml_carry2_1`` 291.2 uW and 212.1 uW. The buffer's input capacitance is 16.4 fF at tt.

Wake-up takes longer than with the first bias cell (146.7 ns at ss with 128 tails), because the new amplifier drives VBN from a mirror of half its input branch, so less current charges the gates of the tails.

The loop's response to a 6 to 9 mV step of the reference, from ``benches/bias_loop.py`` on the schematic, overshoots by 4.3 % at tt with no tails and not at all otherwise. Over 30 mismatch samples the amplifier's offset has a sigma of 2.1 mV at tt and 2.8 mV at ss (three sigma 6.3 and 8.4 mV, inside the budget of 10 mV), with means of +0.3 and -1.2 mV.

The swing, standby, delay, toggle, divider, line and compare decks set ``.option noopiter``, so that each operating point starts with gmin stepping. Newton's direct attempt never converges on the active bias cell and cost 100 iterations before the stepping began, which in the swing deck, with three operating points, was a sixth of all its iterations. The bias deck keeps the direct attempt, because its bias cell starts powered down and the attempt converges. The toggle deck also uses KLU, which factors the matrix of the chain of carry cells three to seven times as fast as the default solver. With both options every chain's swing in ``signoff sim`` at commit c493baf was the same to seven digits, and no figure of the swing deck moved by more than 2e-8 of itself.

Latch timing
------------

``tocml_dlat_1`` is transparent while CLK is 1 and holds Q while CLK is 0. Its Liberty view has a ``latch ("IQ", "IQN")`` group with ``enable : "CLK & !CLK_N"`` and ``data_in : "D & !D_N"``, and the functions of Q and Q_N are ``IQ`` and ``IQN``. Under the legal relation each expression equals its true pin. Both pins are named because OpenSTA takes only the pins of the group as the latch's data and enable. With ``enable : "CLK"`` and ``data_in : "D"``, OpenSTA 3.1 made the arcs from D_N combinational arcs through the latch, which closed a loop through both latches of the divide-by-two in ``rowtest``, and the arcs from CLK_N flip-flop arcs. The view holds the following entries.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Entry
     - Measured with
   * - D and D_N to Q and Q_N, combinational
     - CLK at 1 and D switching, as the arcs of the other cells
   * - CLK to Q and Q_N, ``rising_edge``, and CLK_N to Q and Q_N, ``falling_edge``, non-unate
     - CLK opening while the latch holds the value other than D, for D at 1 and at 0
   * - ``setup_falling`` and ``hold_falling`` of D and D_N against CLK, ``setup_rising`` and ``hold_rising`` against CLK_N
     - rise and fall tables, with a row for each slew of the clock pin and a column for each slew of the data pin, and 2 fF on Q and Q_N
   * - ``min_pulse_width`` of CLK, its least high pulse as a scalar ``rise_constraint``, and of CLK_N, its least low pulse as a scalar ``fall_constraint``
     - the greatest over both values of D and the four slews of the tables
   * - capacitance of D, D_N, CLK and CLK_N
     - charge over swing through their own edges

Every time is taken between the 50 % points of the single-ended swings, with the straight input ramps of the arcs. The setup time is the least lead of the edge of D over the falling edge of CLK at which the latch holds the new value 1 ns after its last input edge, with Q and Q_N at the levels of the logic check (a 0 at VDD - 0.25 V or lower, a 1 at VDD - 0.05 V or higher). The hold time is the least lag of the edge of D behind the falling edge of CLK at which the latch still holds the old value there, and neither Q nor Q_N has moved on the way by more than 40 % of its swing. The arcs check of ``signoff`` takes an output that should stand as disturbed once it moves by half of its swing, and near the edge of storage the latch can keep the old value while its outputs swing most of the way and back. Setup and hold bound one window, whose width (their sum) is 7.5 to 87.5 ps at tt and 10.6 to 71.9 ps at ss over the tables, widest where D's edge is slow against CLK's. With a clock edge of 800 ps the latch decides well after the 50 % point of CLK, so the setup times of that row are negative and the hold times positive. The least pulse is the shortest high pulse of CLK that stores D, after the latch has closed over the other value and D has changed, each edge starting 0.5 ns after the one before has ended.

The entries from D_N and against CLK_N are there so that a latch is still checked when its D or CLK pin is on an ``_N`` net. OpenSTA checks a data path where it ends, so a path that reaches the latch on the net of D_N needs a check at D_N, and a latch whose clock arrives on the net of CLK_N alone needs checks against CLK_N. They come from the same trials as those of D against CLK. In every deck the ramp of a complement is centred where the ramp of its pin is, and at the threshold of 50 % both cross at the same instant, so each bound holds against CLK_N unchanged. D_N rises where D falls, so its rise and fall tables are those of D exchanged. The characteriser refuses to write them at any other threshold. The arcs from D_N and CLK_N are timed from the crossings of D_N and CLK_N in the same runs as those from D and CLK.

These are the bounds of storage itself. The arcs check of ``signoff`` simulates each setup and hold figure at one grid point and requires the latch to work at the figure and to be disturbed 30 % short of it, which a figure taken at a push-out of CLK to Q or at a glitch on Q would not give. It simulates the least pulse as well and requires the latch to work with it (its items report no disturbed width), but only when the pulse is written as a ``min_pulse_width`` timing group and not as the ``min_pulse_width_high`` or ``min_pulse_width_low`` attribute, so the Liberty writer uses the group. It simulates every setup, hold and pulse from D_N and against CLK_N on its own, driving both pins of each pair. ``tests/test_latch.py`` checks each search on a stand-in latch whose figures are known. With the tables of three slews, which reached 200 ps, the arcs check passed a hold taken without the bound on the outputs' travel. At the grid point that it simulates in the present tables (D against CLK_N at 20 ps and 60 ps at tt) the same hold of -50.6 ps failed, and the latch was still disturbed at -45.4 ps, which is why the bound was added.

Each figure is bisected to 1 ps with one copy of the latch for each value tried and both values of D in one deck. The search at each point of a table starts within 20 ps of the figure at the point before it, and widens to 80 ps and then to the whole span where the answer does not change. A copy that has not settled at the judging time counts as holding neither value, and the search closes in on both sides of it. The latch's decks hold VBN at the voltage that an operating point of its bias cell gives, and its held states for leakage are reached by closing the latch over one value and then changing D.

The figures below are from the Liberty of this release, with the extracted latch. Delays are the entries at a slew of 60 ps and 10 fF, and setup and hold the entries at 60 ps on both pins and their range over the table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt
     - ss
   * - CLK to Q, rise and fall
     - 160.5 and 189.2 ps
     - 183.0 and 216.1 ps
   * - D to Q, rise and fall
     - 133.8 and 110.1 ps
     - 149.7 and 125.6 ps
   * - setup, D rising and falling
     - 53.9 and 51.7 ps (-68.6 to 63.8 ps)
     - 53.0 and 50.5 ps (-77.2 to 60.3 ps)
   * - hold, D rising and falling
     - -30.2 and -29.9 ps (-32.7 to 77.3 ps)
     - -31.7 and -30.5 ps (-36.7 to 87.8 ps)
   * - least high pulse of CLK
     - 104.9 ps
     - 111.7 ps
   * - capacitance of D and CLK
     - 25.5 and 20.7 fF
     - 23.7 and 19.6 fF
   * - static power
     - 145.6 uW
     - 106.0 uW

The Verilog model takes the middle entries for its paths (200 ps and 40 fF), the greater of the rise and fall entries for ``$setup`` and ``$hold``, and the least pulse for ``$width``. It has the same paths and checks from D_N and against CLK_N, where ``negedge CLK_N`` opens the latch and ``posedge CLK_N`` closes it. Its hold limit is negative, and a simulator that refuses a negative ``$hold`` limit takes it as zero, which is stricter.

Divide-by-two
-------------

The stretch row ``toggle_divider`` is measured on a divide-by-two of two ``tocml_dlat_1`` (``benches/divider.sp``), which the toggle bench runs after its chains (see Datasheet). The first latch is transparent while the clock is high and the second while it is low, and the first takes its D from the second's Q_N. The latches load only each other. The clock swings 0.25 V below VDD with the chain's edges, and the bias cell sets VBN.

After eight clock periods the deck writes the four outputs over the next four. A rate passes when the differential output of each latch crosses zero once in every clock period, within 10 %, with no longer gap at either end of the window, and when Q and Q_N of both latches each swing at least 0.25 V. A crossing counts only once the output has passed 50 mV beyond zero. The bench bisects the rate between 1 and 6 GHz in eight steps on a log scale and prints the highest passing rate as ``divider_ghz`` and the least swing there as ``divider_mv``.

The figures below are from the toggle bench on the extracted latch and bias cell in the ``signoff run`` of the last ``.ci/run`` (see Figures), beside those of ``benches/toggle.py`` on the committed schematics. They miss the goal of 5 GHz, because above these rates the output's swing falls under 0.25 V. That run stepped the divider's transient by at most 1 ps, and the deck now steps it by at most 4 ps. In ``signoff sim`` at commit c493baf this took every step of both searches to the same side and lowered ``divider_mv`` by 0.16 mV at tt and 0.06 mV at ss.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - ``divider_ghz``, extracted
     - ``divider_mv``, extracted
     - ``divider_ghz``, schematic
     - Hand figure, schematic
   * - tt
     - 2.45 GHz
     - 251.9 mV
     - 3.33 GHz
     - 3.02 GHz
   * - ss
     - 1.76 GHz
     - 250.4 mV
     - 2.47 GHz
     - 2.88 GHz

The hand figure is 1 / (2 (t_CLK-to-Q + t_setup)). The CLK-to-Q delay (130.5 ps at tt, 140.9 ps at ss) and the setup time (35.0 and 32.5 ps) were measured on the schematic with the bias cell by ``tests/cases/dlat_timing.sp``, at the divider's clock swing and edges and with a second latch as the load. The setup time is the least time from D to the closing edge at which the latch still captures D, bisected to 2.5 ps. At ss the latch's swing is lower, so the divider reaches the 0.25 V limit below the hand figure. The Liberty's figures of the extracted latch at tt (CLK to Q 189.2 ps and a setup time of 53.9 ps, at 60 ps and 10 fF) give 2.06 GHz against the 2.45 GHz measured, although they are taken with 10 fF loads and 60 ps edges, which the divider does not have. ``tests/test_divider.py`` requires the divider to work at 0.75 times the hand figure and to fail at 1.4 times it at tt, with an ideal 120 uA mirror in place of the bias cell in both decks.

Comparison with the kit's cells
-------------------------------

The bench ``compare`` (``benches/compare.py``) simulates each cell of the library beside its nearest cell of sg13g2_stdcell, both extracted, in one ngspice deck a pair, and ``signoff`` runs it at both corners. The ``extract`` stage extracts the kit cells with ``signoff extract signoff/kit.toml``, which lists sg13g2_buf_1, sg13g2_a21o_1, sg13g2_and2_1, sg13g2_xor2_1, sg13g2_mux2_1 and sg13g2_dlhq_1 with the corners of the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Cell
     - Kit cells
     - Arcs
   * - ``tocml_buf_1``
     - sg13g2_buf_1
     - A to Y and Y_N, against A to X
   * - ``tocml_carry2_1``
     - two sg13g2_a21o_1
     - A1, B1, B0 and A0 to every output that each moves, with the other inputs at levels that pass it, against A1, A2 and B1 to X, because W is a21o(A1, B0, B1) and V is a21o(A1, A0, B1) wherever B1 implies A1
   * - ``tocml_dlat_1``
     - sg13g2_dlhq_1
     - D to Q and Q_N while transparent, and the opening edge of CLK to Q and Q_N onto a D that changed while the latch was closed, against D and GATE to Q
   * - ``tocml_and2_1``
     - sg13g2_and2_1
     - A and B to Y and Y_N with the other input at 1, against A and B to X
   * - ``tocml_xor2_1``
     - sg13g2_xor2_1
     - A and B to Y and Y_N with the other input at 0 and at 1, against A and B to X likewise
   * - ``tocml_mux2_1``
     - sg13g2_mux2_1
     - A0 and A1 with S selecting them, and S with A0 and A1 unequal both ways, against the same arcs to X

Every output carries 10 fF, and every input edge takes 30 ps from 20 to 80 %. CML inputs swing between the library's levels (VDD - 0.25 V and VDD), as in the Liberty and the delay rows, and CMOS inputs from rail to rail. Each edge is timed at the midpoint of its net's settled levels before and after it, and a cell's delay is its slowest arc. The CML cells take VBN from a bias cell on a supply of its own, so their static current is their own. Each kit cell has its own supply too, and its energy a transition is the charge drawn over a window around the transition, less leakage. The leakage comes from an operating point in each input state, because after a transition an inner node of sg13g2_a21o_1 and sg13g2_dlhq_1 decays for nanoseconds with up to a thousand times the leakage current. The bench prints ``buf_over_kit``, ``carry2_over_a21o``, ``dlat_over_kit``, ``and2_over_kit``, ``xor2_over_kit`` and ``mux2_over_kit`` for the stretch rows and writes its figures to ``build/compare/CORNER.json``, from which ``make signoff`` writes ``reports/compare.md`` once both corners are there. Its transients step at most 2 ps. Against steps of 0.2 ps (``signoff sim`` at commit c493baf, both corners) no delay moved by more than 0.02 ps and no energy by more than 0.01 %, and the six decks of a corner took about 44 s on one core instead of 300 s. A binate input (A and B of the XOR2, S of the MUX2) is moved once at each level of the other inputs, in the CML and the kit copies alike, so the slowest arc covers Y rising and falling at each of its edges.

At tt the buffer is faster than sg13g2_buf_1 (42.1 against 77.7 ps), but the carry cell is no faster than an a21o (126.2 against 122.2 ps) and the latch only a little faster than sg13g2_dlhq_1 (192.7 against 208.7 ps). The kit cells lose more at ss, where the ratios are 0.40, 0.77 and 0.67, so neither stretch row of 0.4 is met. The tocml cells are 8.5, 13.9 and 5.6 times the area of their kit cells. The AND2 is as fast as sg13g2_and2_1 at tt (96.6 against 98.4 ps) and the XOR2 as sg13g2_xor2_1 (127.0 against 128.6 ps), and the MUX2 is faster than sg13g2_mux2_1 (127.1 against 175.7 ps). At ss their ratios are 0.72, 0.75 and 0.53, so neither compare_xor2 nor compare_mux2 (at most 0.4) is met. Each gate's slowest arc is from its lower input, B falling or S falling, and the gates are 14.0, 12.0 and 9.6 times the area of their kit cells. Their kit cells draw their static power only at 10.7, 11.4 and 8.2 GHz at tt, far above the gates' toggle rates (0.67, 1.06 and 1.06 GHz). A kit cell at activity 1 draws the static power of its tocml cell only at 11.2, 10.0 and 3.1 GHz at tt, above the rates at which the tocml cells still give 0.25 V (2.0 GHz for the buffer chain, 2.45 GHz for the divide-by-two), so the kit cells draw less power at every rate that both can run. The carry cell's delays are 1.9 ps under those of the delay row at tt and 4.8 ps under at ss, because the delay deck times both edges at the midpoint of the levels around the first, and at ss the levels after the two edges lie up to 16.5 mV from those of the operating point.

Against the kit's own Liberty, interpolated to 30 ps and 10 fF at each corner, the kit cells' delays in this bench are 2 to 7 % faster for sg13g2_buf_1 and sg13g2_a21o_1, within 2 % for D to Q of sg13g2_dlhq_1, and 6 to 9 % slower for its GATE to Q. ``tests/test_extracted.py``, which ``make signoff`` runs after the run, compares the XOR2's slowest arcs in that run's compare bench with 0.69 R C of its extracted netlist, R and C of Y and Y_N with the bench's 10 fF taken from an AC run at 100 MHz. Through A the delay is 0.82 times 0.69 R C at both corners. Through B it is 1.70 times at tt and 1.75 at ss, because the tail's new branch must first pull its common node down by the step between the two branches' nodes (about 0.19 V on 32 fF at 121 uA), and with that time added the figure is 1.02 times the hand figure at both corners. The test holds A within 0.6 to 1.2 of 0.69 R C and B within 0.75 to 1.35 of the sum, which catches a factor of 2 either way. ``tests/test_compare.py`` runs the bench's deck on the kit buffer's schematic at the Liberty's table point of 18.6 ps and 23.4 fF and holds its delays within 15 % under and 10 % over the table, and its energy within 15 % of half of C V2 plus the table's internal energy.

Datasheet
---------

``doc/datasheet.rst`` is the datasheet of the library, one page with a row for each cell: its area, tail current, differential swing, delay, toggle rate and standby current at both corners, the kit cells beside each cell with logic, and the largest load of the bias cell. ``python -m tocml.datasheet`` writes it from the last whole ``signoff run`` in ``build/signoff/tocml/``, and the page names that run by its signoff version, verdict, the date of its ``report.json`` and the commit. The rows of the specification come from the run's ``spec/values.csv``, and the figures that no row holds from the logs of its benches: the tail currents from the swing deck, the toggle rates from the toggle bench and the kit cells' figures from the compare bench. The areas come from the committed Liberty, and those of the bias cell and the termination from their LEF. The largest load is the largest number of tails at which the bias rows ran, and those rows must have passed.

The line driver, the termination and the two converters have a table of their own. The driver's tail current and line delay come from the line bench's log (``spec/line/``) and its far-end differential swing is twice ``swing_line``. The termination's value is the load of its description, and its standby current (``standby_term``) also carries the driver's tail. The converters' currents and the CML-to-CMOS converter's output levels come from the swing deck. A converter's delay at each corner is the greatest entry at 60 ps and 10 fF, the light load and fast edge of the page's other delays, of any ``cell_rise`` or ``cell_fall`` table of the cell in that corner's Liberty.

The last table, Loads and power, gives every cell's largest input capacitance and largest ``max_capacitance`` at both corners from the Liberty, and its static power with PDN high, which is the largest ``leakage_power`` of its states in the Liberty (``cell_leakage_power`` for the tie, which has no state). The bias cell and the termination have no Liberty view, so they give no capacitance, and their static power is VDD times the bias cell's supply current in the swing deck and the driver's tail current in the line bench, which enters through the termination.

The script refuses a run that left a check out or did not end with SIGNOFF PASS or OPEN, a Liberty or LEF other than the file that the run read, a cell of the library without a row in ``tocml/datasheet.py``, a delay table with no entry at 60 ps and 10 fF, and any figure that is missing, printed more than once, not a number or not positive. After ``signoff run``, ``make signoff`` writes the page again into ``build/datasheet.rst`` and compares its tables with those of the committed page. It fails where a figure differs from the committed one by more than 1 % or where any other text of a table differs. A change that moves a figure therefore needs the page written again after a whole run and committed with the change. Figures are given to four significant digits, so rounding takes at most 0.05 % of the 1 %.

The toggle rate of a cell with logic is found on a chain of five of that cell in the buffer chain's deck (``benches/toggle.sp``), each driving the next and 10 fF on each output, and judged at the fourth cell as the buffer chain is. ``benches/toggle.py`` puts the cell in place of the deck's ``stage`` subcircuit, with its other inputs at levels that pass the signal. The carry cell is chained through B1 with A1 = 1 and A0 = B0 = 0, so that W and V both follow B1 and W drives the next cell. A data input drives an upper pair of both multiplexers, so a chain through B1 or A1 is slower than one through a select, although the selects have the slower arcs at a fixed load. At 1 GHz and tt the fourth cell swings 149 mV through B1, 170 mV through A1 and 268 mV through B0 or A0. The latch is held transparent (CLK = 1) and chained from D to Q. The bench bisects the carry chain between 0.4 and 0.85 GHz and the latch chain between 0.5 and 1.1 GHz, each in five steps on a log scale, and prints ``carry2_ghz`` and ``dlat_ghz``. Their transients step at most 8 ps, against 4 ps in the buffer chain and the divider, which moved the swing at the highest passing rate by less than 0.04 mV. The AND2 and the XOR2 are chained through their lower input B, with A = 1 and A = 0, and the MUX2 through S with A1 = 1 and A0 = 0, so that these chains pass the signal through the lower pairs alone. Each is bisected between 0.3 and 1.5 GHz in five steps and printed as ``and2_ghz``, ``xor2_ghz`` and ``mux2_ghz``. With every chain the toggle bench runs 55 transients, which took about 400 s a corner on one core in ``signoff sim`` (625 s at tt and 668 s at ss at commit c493baf, where the buffer chain and the divider stepped at most 1 ps).

Using the cells in a block
--------------------------

A block reads these views.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - View
     - Use
   * - ``views/lef/tocml_site.lef`` and ``views/lef/*.lef``
     - placement and routing, with the site first
   * - ``views/lib/tocml_tt.lib``, ``views/lib/tocml_ss.lib``
     - timing at the typical and slow corners
   * - ``views/verilog/*.v``
     - simulation of the netlist, with delays from the typical Liberty
   * - ``views/cdl/*.cdl``
     - LVS of the block
   * - ``build/gds/*.gds``
     - the layout, written by ``make views``, never committed

Every signal is a pair, and an inversion is an exchange of its two nets, so a netlist never needs an inverter. Every arc of the Liberty has a twin from the complement of its input, so OpenSTA times a path through either net of a pair. A clock pair is constrained as two clocks, one on the true net and one with the inverted waveform on the complement, because the arcs from the complement carry paths of their own, which would otherwise start at an input with no clock. OpenSTA's ``check_setup`` then warns that each clock pin of a latch has two clocks, which is expected. Every output must drive at most its ``max_capacitance``, counting the Liberty capacitance of every pin on its net and the routed wire. OpenROAD cannot buffer a pair, so the netlist generator of a block estimates each output's load from the Liberty files and places its own ``tocml_buf_1`` cells where the load would exceed the limit, with both nets of a pair behind each buffer. The flow runs no repair_design, resizing or buffering, and the block stage fails on any output over its limit with the parasitics that OpenRCX extracts from the routed block. Carry cells must be driven with codes in which each group's generate term implies its not-kill term (see Carry cell). A long line is driven by a ``tocml_drv_1`` and ends in exactly one ``tocml_term_1``, and the netlist generator refuses any other use of either (see Line driver and termination). Signals enter a block at CMOS levels through ``tocml_cmos2cml_1`` and leave through ``tocml_cml2cmos_1``. A latch's clock is a pair like any other signal, so a latch that opens while the clock is 0 takes CLK_N on its CLK pin. Its setup and hold against the closing edge are in its Liberty (see Latch timing).

One ``tocml_bias_1`` drives VBN for at most 128 unit tails. The buffer, the tie, the latch, the three gates, the line driver and the two converters have one tail each, the carry cell two, and the termination none. A block with more tails needs a second bias cell and a VBN net of its own for the second group. VBN and PDN run along every row on their Metal3 tracks and join by abutment, and the router joins the rows. PDN is active low at CMOS levels. Held at VDD the block runs, and pulled to VSS the bias cell cuts its own current and pulls VBN to VSS, so every tail carries only leakage (at most 200 nA a cell, 10 uA for 128 tails, at the tt and ss corners, at 25 and 125 C). At the ff corner and 125 C the bias cell, the carry cell and the CML-to-CMOS converter draw more than 200 nA. Tie PDN to VDD where the block is never powered down.

Every cell has its own tap strips under both rails, so rows need no tap cells for the wells. ``tocml_tap_1`` goes at each row end, where the flow also picks up VBN and PDN, and the ``tocml_fill_*`` cells fill the gaps and carry the rails, wells, VBN and PDN across them. Rows alternate in orientation on ``tocml_site``.

The rails carry the DC current of every tail, 120 uA at tt, so the supply grid of a block is sized as in ``rowtest``: Metal1 rails of 0.9 um, Metal4 straps every 8.64 um for each net, and a via stack of 2 by 4 cuts at each crossing of a rail and a strap of its net. ``blocks/rails.py`` checks a routed DEF against half of the rated current densities at 125 C and holds the VSS difference between the bias cell and any tail to 3 mV, and a block should run it.

Views
-----

Each cell has one description in ``cells/``. ``python -m tocml.views`` writes from it the GDS (``build/gds/``), the CDL and the LEF (``views/``), and ``python -m tocml.verilog`` writes the Verilog from the committed typical Liberty. ``python -m tocml.characterise`` writes one Liberty file a corner from ngspice runs on the netlists that ``signoff extract`` gives.

Every table has input slews of 20, 60, 200 and 800 ps and loads of 2, 10, 20, 40, 80 and 160 fF on each output, and the ``max_capacitance`` of every output with an arc is the largest load, 160 fF. The loads reach a fan-out of three carry-cell data inputs, and the slews reach the output slew of a cell near that load (about 0.7 ns at tt and 1 ns at ss). Each deck holds one copy of the cell for each load at one slew, except that the heaviest load has a deck of its own, because its copies need a longer run. Each edge starts once the one before has settled for at least 2.5 ns and for eight time constants of 3 kOhm on the deck's heaviest load.

Three things keep characterisation within its budget. The decks hold VBN with a source at the voltage of an operating point of the cell's own fixture (a bias cell whose supply is a copy of VDD), instead of carrying a bias cell in every copy, which took most of their time. The parallel fingers that ``signoff extract`` gives as separate devices, with the same four nets and sizes, are simulated as one device with ``m``, which the kit's subcircuit passes to the model as its multiplier, so the circuit is the same. A finger with its drain and source the other way round joins them with its drain and source sizes exchanged. The largest time step is 20 ps, and ngspice takes finer steps on its own through every edge. ``tests/test_extracted.py`` compares the buffer's tables at tt, from the Liberty that the run made, with the old decks at the points that both grids share (20, 60 and 200 ps, 2, 10 and 40 fF): a bias cell in every copy, every finger a device and steps of at most 4 ps. Every delay and slew must agree within 1 % or 0.5 ps.

Every input pair has arcs from both of its pins (A and A_N) to both outputs, because an inversion is an exchange of nets and a path can enter a cell through either net. The decks switch both pins of a pair together, as the legal relation of ``signoff`` does, and each arc is timed from the single-ended crossing of its own pin in the same run, so the arcs from A_N need no simulation of their own. An arc from A_N has the sense opposite to that of A, and its ``cell_rise`` is the rise of the output as A_N falls. Its slews and energies are those of the same output edges. In this release the tables from A_N equal those from A in every digit that the Liberty holds, because the ramps of both pins are centred on the same instant.

The function of an output names the true pins alone (``Y = A``). The liberty check of ``signoff`` judges the sense of an arc from A_N through the legal relation, which makes A_N the complement of A, so ``negative_unate`` from A_N to Y fits the function and ``positive_unate`` is reported as an arc against it. OpenSTA and Yosys read the files with no warning, and the arcs check simulates every arc from A_N at both corners.

``make update`` writes every committed view again. It makes the GDS, CDL and LEF under ``build/``, extracts the cells against the CDL that it has just written (``signoff extract -D cdl=build/views/cdl``), characterises them into ``build/views/lib/`` and writes the Verilog from that Liberty. Only then are the four folders of ``build/views/`` copied over those of ``views/``. ``make`` itself extracts against the committed CDL, and ``signoff run`` compares the committed views with the ones it has just built.

A description that breaks a rule of the template or of the kit's models stops each of these commands with exit status 1 and one line that names the description file, the cell and the fault, for example ``cells/buf.py: tocml_buf_1: MA: w 8.003 um is off the 0.005 um grid``.

The tap strips of every cell are drawn as plain rectangles, not with the ``ptap1`` and ``ntap1`` cells of ihp-gdsfactory, whose least size of 0.78 um cannot form strips that join by abutment. The MOS devices and rppd loads come from ihp-gdsfactory 2.0.1 without change. Its MOS functions refuse a total width over 10 um, although the models limit only the finger, so MSD (W 16 um) and the two capacitors (W 12 um) of the bias cell are each drawn as two kit devices of half the width that share their middle column, and the carry cell's pairs are tiled from single fingers.

Adding a cell
-------------

A new cell needs the following.

1. A description ``cells/NAME.py`` with ``cells()`` returning its ``Cell``: devices from the kit's lv MOS and rppd with their nets, role ``tail`` on each unit tail, role ``pair`` or ``stacked`` on the pair devices of one or two levels, ``and2`` on those of the AND2 and ``holding`` on a latch's cross-coupled pair, the pins as pairs, and the function in Liberty syntax (a latch names its state ``IQ`` and gives its enable and data pins in ``latch``). Its ``draw()`` keeps the template (``tocml.conform`` checks it).
2. Its module in ``MODULES`` of ``tocml/library.py``, which every tool reads, and its name in ``[library] cells`` of ``signoff/tocml.toml``, with a ``[[cell]]`` entry for its own ``legal`` and ``levels`` where its pins are not ``A`` and ``Y``, and for a latch its state at power-up in ``start``. ``tests/test_cell_lists.py`` fails until the lists agree, and until ``blocks/rowtest/generate.py`` places the cell.
3. Its rows: a figure of each locked row on it in the swing and standby decks, and the project's own rows where its margins need them.
4. Where the architecture names a kit cell beside it, a pair in ``PAIRS`` of ``benches/compare.py`` and the kit cell in ``signoff/kit.toml``. The compare bench fails while a built cell of its ``WAITING`` list has no pair.
5. Its row in ``ROWS`` of ``tocml/datasheet.py``, and for a cell with logic a chain in ``CHAINS`` of ``benches/toggle.py``.
6. ``make update``, which writes and characterises every view, then ``make test``, and the datasheet written again from that run and committed.

