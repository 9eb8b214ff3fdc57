Leaf-cell schematics
====================

The seven leaf cells of Humlad are drawn in xschem, and the schematics under
xschem/ are their sources, so you edit them in xschem and nowhere else. Every
sheet has VDD at the top, VSS at the bottom, inputs on the left and outputs on
the right, and the signal flows from left to right. Mirrors and matched
devices are placed side by side with their gates wired together, and devices
are joined by wires. A net label is used only where a wire would cross the
sheet, on a port, and on a bias net that drives many gates (nbias or pcasc,
for example). A bulk tied to its own source is drawn as a
wire from the bulk pin to the source pin, and any other bulk carries a label,
because the kit symbols put the bulk pin on the channel axis. Internal nets
keep their names through labels on the wires. The ladder is drawn as five
instance arrays of the unit rsil, one for each run of steps of equal length,
with bus nets on both ends, and its 64 taps are ports because the symbol has a
pin for each of them. The reason for each device size is written next to it.
The symbols and their port order were not changed.

Check of the redrawn cells
--------------------------

The redrawn cells were compared with the cells of commit 8610642, whose
schematics were written by scripts. Both were netlisted with the recipe of the
``netlists`` target of the Makefile (the cell below a one-instance wrapper,
with the .subckt kept), and then compared in two ways:

- The device lines of the two netlists, sorted, were compared as text. They
  carry the instance name, the nets, the model and w, l, ng, m and b.
- ``netgen`` compared the topology and the device properties with the setup
  file of the kit.

.. list-table::
   :header-rows: 1
   :widths: 16 9 9 34 22 10

   * - Cell
     - Devices before
     - Devices after
     - Comparison
     - Result
     - Date
   * - humlad_buf_n
     - 25
     - 25
     - device lines, netgen
     - identical, match uniquely
     - 2026-12-22
   * - humlad_buf_p
     - 24
     - 24
     - device lines, netgen
     - identical, match uniquely
     - 2026-12-22
   * - humlad_bias
     - 55
     - 55
     - device lines, netgen
     - identical, match uniquely
     - 2026-12-22
   * - humlad_ladder
     - 192
     - 192
     - model and parameters of the device lines without names and nets,
       netgen
     - identical, match uniquely
     - 2026-12-22
   * - humlad_divider
     - 2
     - 2
     - device lines, netgen
     - identical, match uniquely
     - 2026-12-22
   * - humlad_mux2
     - 4
     - 4
     - device lines, netgen
     - identical, match uniquely
     - 2026-12-22
   * - humlad_lvlshift
     - 14
     - 14
     - device lines, netgen
     - identical, match uniquely
     - 2026-12-22

The netgen comparison of each cell was run as follows, with the netlist of
commit 8610642 in old/ and the new one in new/::

   netgen -batch lvs "old/humlad_bias.spice humlad_bias" \
     "new/humlad_bias.spice humlad_bias" \
     $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl humlad_bias.lvs.txt

Every cell ended with "Circuits match uniquely" and no property errors. Note
that the kit devices are called as subcircuits, so netgen treats them as black
boxes and compares their pins and the properties that the kit setup keeps
(w, l and m of a MOS device within 1 %, the area and perimeter of a MIM
capacitor, and w and l of a resistor). The setup drops ng and b, so these two
are covered by the text comparison alone. netgen merges the series rsil units
of the ladder into its 63 steps (192 to 63 devices on both sides), so the
number of units in every step is checked through the summed l.

The ladder array renames its units and inner nets. Its units are R1 to R192
in both netlists, but they are numbered by array and not along the string,
and the inner nodes of a step from Tk to Tk+1 are now upk, halfk and dnk (topk
and botk in the two end steps) instead of nk_1, nk_2 and so on. No other
file of the project names these nets.

No simulation was run on the redrawn cells, and the netlists in build/ were
not rebuilt. The layouts were not compared with the new schematics. The text
on the sheets and the placement were checked by eye on renderings only.
