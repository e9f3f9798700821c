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
     - 122
     - 442.71
     - two tails, pairs of 16 um (97 sites with pairs of 12 um)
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

Figures
-------

The figures below were taken on the extracted netlists by ``signoff run signoff/tocml.toml --only spec`` after the bias cell's second capacitor was added. Each is the worst over the corners and temperatures that its row names.

.. list-table::
   :header-rows: 1
   :widths: 45 15 15 25

   * - Row
     - Worst
     - Limit
     - Where
   * - swing of ``tocml_buf_1``
     - 294.1 mV
     - at least 250 mV
     - ss, 125 C
   * - swing of ``tocml_tie_1``
     - 306.6 mV
     - at least 250 mV
     - ss, 125 C
   * - standby of ``tocml_buf_1``
     - 53.2 nA
     - at most 200 nA
     - tt, 125 C
   * - standby of ``tocml_tie_1``
     - 53.2 nA
     - at most 200 nA
     - tt, 125 C
   * - standby of ``tocml_bias_1``
     - 123.6 nA
     - at most 200 nA
     - tt, 125 C
   * - standby of 128 tails on VBN
     - 6.15 uA
     - at most 10 uA
     - tt, 125 C
   * - VBN in standby, 128 tails
     - 0.061 mV
     - at most 50 mV
     - tt, 125 C
   * - VBN overshoot after PDN rises
     - 0.58 %
     - at most 10 %
     - tt, no tails
   * - wake-up after PDN rises
     - 146.7 ns
     - at most 1000 ns
     - ss, 128 tails
   * - buffer swing with 128 tails on VBN
     - 294.1 mV
     - at least 250 mV
     - ss, 128 tails
   * - delay of ``tocml_buf_1``, stretch
     - 47.9 ps
     - at most 35 ps
     - ss
   * - toggle rate of a buffer chain, stretch
     - 1.27 GHz
     - at least 5 GHz
     - ss

The static power of ``tocml_buf_1`` in its Liberty is 142.5 uW at tt and 99.3 uW at ss, which is its tail current of 118.8 uA and 92 uA. Its input capacitance is 16.3 fF at tt.

The loop's response to a 6 to 10 mV step of the reference, from ``benches/bias_loop.py`` on the schematic, overshoots by 5.5 % at tt with no tails and not at all with 128 tails. Over 30 mismatch samples the amplifier's offset has a sigma of 2.2 mV at tt and 2.5 mV at ss. At ss its mean is 10.6 mV, a systematic error of the five-transistor stage whose mirror sees different drain voltages on its two sides, so the replica drops 0.28 VDD there rather than 0.30 VDD.

Views
-----

Each cell has one description in ``cells/``. ``python -m tocml.views`` writes from it the GDS (``build/gds/``), the CDL and the LEF (``views/``), and ``python -m tocml.verilog`` writes the Verilog from the committed typical Liberty. ``python -m tocml.characterise`` writes one Liberty file a corner from ngspice runs on the netlists that ``signoff extract`` gives. Each copy of a cell in a deck takes VBN from its own bias cell, whose supply is a copy of VDD, so the static power in the Liberty is the cell's own.

``make update`` writes every committed view again. It makes the GDS, CDL and LEF under ``build/``, extracts the cells against the CDL that it has just written (``signoff extract -D cdl=build/views/cdl``), characterises them into ``build/views/lib/`` and writes the Verilog from that Liberty. Only then are the four folders of ``build/views/`` copied over those of ``views/``. ``make`` itself extracts against the committed CDL, and ``signoff run`` compares the committed views with the ones it has just built.

A description that breaks a rule of the template or of the kit's models stops each of these commands with exit status 1 and one line that names the description file, the cell and the fault, for example ``cells/buf.py: tocml_buf_1: MA: w 8.003 um is off the 0.005 um grid``.

The tap strips of every cell are drawn as plain rectangles, not with the ``ptap1`` and ``ntap1`` cells of ihp-gdsfactory, whose least size of 0.78 um cannot form strips that join by abutment. The MOS devices and rppd loads come from ihp-gdsfactory 2.0.1 without change. Its MOS functions refuse a total width over 10 um, although the models limit only the finger, so MSD (W 16 um) and the two capacitors (W 12 um) of the bias cell are each drawn as two kit devices of half the width that share their middle column.
