Preamplifier layout
===================

The data preamplifier is the one drawn block of the slice. ``layout/preamp.tcl`` draws it in
Magic from the kit's device generators, with the placement and wiring procedures of
``layout/lib.tcl``, and writes ``build/layout/preamp.gds`` (``make layout``). No GDS is
committed. The schematic it matches is ``circuits/preamp.spice``.

.. image:: img/layout_preamp.png
   :width: 480

Floorplan
---------

The block is laid out in bands, from the pad side at the bottom up:

- The common-gate input devices. XNCGD and XNCGR sit in isolated p-wells (each a deep n-well
  with its n-well ring tied to vdd, drawn by the kit's ``deep_nwell_draw``), with their bodies
  on the input nodes. The bias replica XNREP, one sixth of an input device, has its own well
  between them, so the replica sees the same gradient as both inputs.
- The PMOS common-gate devices XPCGD and XPCGR, each in an n-well on its own input node, and
  the replica XPREP between them in an n-well on node x.
- The lower mirrors with the feedback and second-stage copies, then the upper mirrors with
  theirs. The three devices on one gate are interleaved finger by finger, so each has about
  the centroid of the row.
- The second stage and the outputs, then the level-shift sinks XNSD, XNB2 and XNSR side by
  side in the centre.
- The resistors of each half beside it, in segments of at most about 25 um. The level-shift
  bypass capacitors sit beside the resistors, on a channel of their own.
- The divider XRM1 and XRM2, drawn common-centroid, with half of XRM1 on each side of XRM2.
- The bias capacitors (XCGN, XCGP, XCSV, XCSVT) in one row over everything, on a channel
  under the row. XCON, on the reference output, hangs from the same channel on the right.

The data half is drawn left of the centre column and the reference half right of it, row for
row mirrored about the centre, so both halves see the same gradients. The centre column holds
the bias mirrors (XNB0 and XNB1 common-centroid, XPB0 interleaved with XPS) and the servo
(XPO1 and XPO2 as ABBA).

Every row ends in a dummy finger on each side, with gate, source and drain on the row's rail,
and has body taps at both ends and every 12 fingers. The taps of the 16 um servo fingers sit
every three fingers, to keep every diffusion within 15 um of a tap.

Wiring
------

Every finger is one unit from the kit's generator (``nf = 1``, gate contact on top, no guard
ring). Its source and drain go down on metal1 to metal2 tracks under the row, and its gate goes
up to a metal2 track over the row. A net that reaches more than one track has a vertical
metal3 spine, with a via2 on each of its tracks. Spines of one half stay within the x range of
that half's rows, so no track crosses a row of another group at its own height. The supplies
have 2 um spines at both edges and in the centre, joined under the rows by metal4 rails. The
supply tracks are 0.8 um wide and the input tracks 0.6 um.

The script stops with an error when two metal2 or metal3 shapes of different nets come
closer than the spacing rule. A wiring slip therefore shows at the script, and only a slip
that still draws a legal layout reaches DRC and LVS.

Changes to the schematic
------------------------

Drawing the block changed the schematic in these ways, and the extraction is simulated in its
place:

- The estimated junction capacitors of the wells (CWND, CWPD and their copies) were removed.
  The extraction gives 69 fF from in to vdd and 82 fF from in to vss, wells and wiring
  together, against the 80 fF and 65 fF that were estimated.
- XCGN and XCGP are two 26.8 um units each, and XCSV two 23.3 um units, because the kit's
  MIM generator draws units of at most 30 um. The capacitance is within 0.5 % of the single
  38 um and 33 um plates.
- XPS is eight 8 um fingers instead of four 16 um ones, the width of XPB0's, so the two
  interleave.
- The resistors are drawn in segments in series. netgen merges the segments, but each
  segment adds its two heads in simulation.

Sign-off
--------

``signoff run signoff/preamp.toml`` (kind analog) runs Magic's and KLayout's DRC, netgen's LVS
against the schematic and a capacitance-only extraction, and holds the row preamp_zin on the
drawn block, with the pad and the replica as schematic fixtures. Its fault
``layout_feedback_finger`` draws XNFBD one finger short, which LVS must refuse.

In ``signoff/reef.toml`` the preamplifier has its ``layout`` key, so every bench of the slice
simulates the extraction, in the data lane and the clock slice alike, and the model takes its
front-end figures from it. Magic extracts each finger as its own transistor, 471 of them.
``tools/merge_fingers.py`` merges fingers with the same terminals, width and length into one
device with ``m`` and ``mult`` equal to their count (55 devices), and ``make extracted``
writes that netlist, which reef.toml names as the preamplifier's ``extracted`` netlist.
signoff asks of such a netlist that it matches the schematic and holds at least half of Magic's capacitance, and this one holds all of it. preamp_zin is the same to 0.1 mohm on both
netlists at tt (46.0584 ohm).

Results
-------

The figures of the drawn block and of the slice around it are in the datasheet
(``doc/datasheet.rst``, Results), with the extracted figures of the clean-clone
``.ci/run`` of commit c42f46d beside the schematic figures of the clean-clone
``.ci/run`` of commit 1b70a75, before the layout. Every other block is
schematic in both.

The wiring capacitance costs the lane about 0.05 UI of eye at every corner and the model
about 0.02 to 0.04 UI of margin. The clock path's settling at ff grows with the extracted clock
preamplifier (datasheet, Blocks), within the 30 ns row but with less room than before. Its
cause was not studied.

The block's size and wiring capacitance are in the datasheet (Results, Area). DRC reports no
error in either deck and LVS matches. Antenna and density
rules were not run, and no resistance was extracted.

The lane bench took 1176, 1083 and 1366 CPU seconds at tt, ss and ff inside that run (lane
deck 782, 705 and 941 s, characterisation 393, 377 and 424 s), against 1043, 1016 and 1276 s
on the schematic. Magic's netlist with one transistor a finger cost 1420 CPU seconds at tt
on a loaded machine, against 1201 s for the merged one in the same conditions.
