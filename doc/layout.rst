BQ1 layout
==========

The first biquad, bb_bq1, is drawn by one KLayout script, ``layout/bb_bq1.py``, from the kit's SG13_dev PCells (nmos, pmos, rppd, cmim). The script holds its own tables of device sizes and placements and sets every wire on a fixed track. It does not read the schematic. When you resize a device in ``cells/``, change the matching entry in the tables at the top of the script (``OTA`` for bb_ota, ``OTA1`` and ``OTA1_RES`` for the first op-amp's own sizes, ``SW_N``, ``SW_P``, ``INV_N``, ``INV_P`` and ``HOLD_P`` for bb_capdac, ``STRIP_L`` and ``RC_STRIP`` for the resistor strips) and rebuild.

.. image:: bb_bq1_layout.png
   :width: 100%

Floorplan
---------

The block is 604 um wide and 446 um tall. From the top down it contains:

- the capacitor matrix, 58 by 12 unit cap_cmim (8.34 um square) on a 10.14 um pitch, of which the inner 56 by 10 are the 560 units of the eight arrays and the outer ring is dummies,
- two rows of bit switches, one row for the a-side arrays and one for the b-side arrays, each array placed under its own columns,
- the global channel, where every port and every net between blocks has its own Metal3 track,
- the 34 resistor strips with the Rc row above them, then the op-amps x1 (bb_ota1) and x2 (bb_ota) side by side.

Each group of devices is placed in rows. Every row has a channel of Metal3 tracks above it, one track for each net of the row. A device brings its source, drain and gate out on Metal1 bars, and each bar drops to its track on Metal2. Nets that reach more than one channel of an op-amp, and its ports, run on Metal4 lines at the op-amp's left edge. The matrix and the switch rows meet the global channel on Metal4 verticals.

Matching
--------

The capacitor matrix is built from columns of ten units. Every column belongs to one array, shares one Metal5 bottom plate, and holds at most two top-plate nets, each on its own TopMetal2 track over the column. An array fills seven columns: three of fixed units (30), one of bit 4, one of bit 4 and bit 2, one of bit 3 and bit 1, and one of bit 0 with nine units whose plates both sit on the array's output net. LVS drops those nine as shorted dummies, and they keep the column's surroundings equal to its neighbours'. The arrays are placed in four pairs of a-side and b-side arrays (C2 first, C1 second, then the other two C2 pairs), so C1 lies between the C2 arrays. Within a pair the a and b columns are interleaved in an ABBA pattern, and the b array is the mirror image of the a array about the pair's centre. The dummy ring's plates are joined on Metal5 and TopMetal1, shorted together, and tied to vss, so LVS drops them.

The resistor strips (rppd, 2 um wide) stand in one row at a 3 um pitch. The a and b strips of each resistor alternate in an ABBA pattern, and a dummy strip with both ends on vss sits at each end of the row.

Rc, which feeds the DC-offset inputs dcp and dcn into s1a and s1b, stands in a second row above the filter strips. Its eight strips are 0.5 um wide, in the same ABBA pattern between two dummies of their own size. The strips can be narrow, because the match between a and b matters little and Rc's absolute value only sets the offset loop's gain.

In each op-amp the input pair is split into eight interleaved segments (ABBAABBA). The folding sources, the output stage, its loads, the cascodes, the sink mirrors and the common-mode pair are each split into ABBA segments in one row. The NMOS mirrors that share the bias gate (ib) stand together in two rows. The PMOS of both latch detectors (MKP, MKH) and MAH are placed at the end of the load row, next to the common-mode loads. The fast common-mode pair's reference side (MC2a at vcm, MC2b at cmi) stands between the two halves of its sense side (MC1); the slow pair (MD1, MD2) follows it in the signal row, its mirror (MDL1, MDL2) ends the load row, and its 3 pF capacitor (CI) ends the fold row. The Miller capacitors, the zero resistors and the sense resistors and capacitors of the two halves are placed mirror-symmetric about the middle of their rows.

Ports
-----

Every port is labelled on Metal3 at the left end of its track in the global channel.

.. list-table::
   :header-rows: 1

   * - Ports
     - Track width
   * - vdd, vss
     - 1.2 um
   * - inp, inn, outp, outn, vcma, vcmb, iba, ibb, trim4 to trim0, dcp, dcn
     - 0.3 um

Results
-------

DRC, LVS and the area are from ``signoff run signoff/bb_bq1.toml`` in the CI run on commit 677764e; the extraction's time is ``make extracted``.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run time
   * - DRC (the kit's KLayout deck, one thread)
     - 0 errors
     - 13 s
   * - LVS against ``build/lvs/bb_bq1.spice``
     - match
     - 8 s
   * - Area from LVS (bb_bq1.area_um2)
     - 269,363 um2
     -
   * - Extraction (``build/extracted/bb_bq1.spice``)
     - 2,420 devices, 12.9 pF of wiring capacitance
     - 9 s

Magic's netlist holds every finger and every unit capacitor as a device (1664 transistor fingers, 718 MIM capacitors and 56 rppd strips, Rc's eight among them), including 208 shorted dummy units and the six dummy strips. On the drawing before the Rc row was added (``make extracted``, Magic's netlist build/extracted/bb_bq1.spice, summed per pair of nets), its wiring capacitance totals 13.0 pF, and the largest are 0.39 pF from each bias input (iba, ibb) to vss, 0.37 and 0.38 pF from outp and outn to vss, 0.28 pF between outp and outn, 0.20 pF between vdd and vss and 0.17 to 0.19 pF from b1p and b1n to vss. The coupling between outp and outn comes from the interleaving, because every a and b column of a C2 pair lies beside its opposite half. The small nets of each op-amp's CMFB path carry 0.10 to 0.13 pF each (x1_cd1 101 fF, x1_cd2 107 fF, x1_cmfb 105 fF, x1_mid 125 fF), from their channel tracks and spine lines, which is as much as their devices; doc/design_failures.rst (the margins on the drawn op-amps) shows what that costs the common-mode loop and how the op-amp was changed for it.

Rebuilding
----------

Build the GDS (``build/layout/bb_bq1.gds``), which ``make all`` also does::

    make layout

Extract Magic's netlist and merge it into the netlist that the chain's benches simulate (``build/extracted/bb_bq1.merged.spice``, named by the ``extracted`` key of both configurations)::

    make extracted

The merge (pewbb/merge.py) joins parallel fingers and MIM units of the same nets and size into one device each, drops fully shorted dummies and keeps every wiring capacitance, so 1632 fingers become 304 transistors and 718 units become 66 MIM devices. A chain AC run then takes about 8 s instead of about 75 s. Run DRC, LVS and signoff's check of the merged netlist::

    signoff run signoff/bb_bq1.toml --only drc,lvs,pex

The picture above is written by ``make layout-png``. Rebuild it after you change the drawing.
