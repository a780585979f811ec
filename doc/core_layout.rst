Layout of ldo_core
==================

The core is drawn by ``layout/ldo_core.py``, a klayout.db script that places the kit's PCells
(library SG13_dev) one device at a time and writes out every wire. ``make layout`` runs it in a few
seconds and writes ``build/gds/ldo_core.gds``, which is never committed. ``make picture`` redraws
``doc/ldo_core_layout.png`` from that GDS.

.. image:: ldo_core_layout.png

Floorplan
---------

The core is 259.5 x 628.6 um, as ``make layout`` draws it. Its devices stand in one column of rows,
from the sink array at the bottom to the follower, the feed-forward devices and the pass device at the top. Every row has a channel of
Metal2 tracks above it, one track a net. Each source or drain strip and each gate contact rises on a
Metal1 stub to its net's track, so stubs and tracks of two nets never cross on one layer. Tracks reach
the Metal3 lanes at the left of the column, and the capacitors at the far left reach the lanes on
Metal4 feeders. V2, V1, V2BUF and the two nets that V1's capacitors couple have lanes of their own
near their devices, and C2, XCB and XCF sit at the right beside those lanes.

.. list-table::
   :header-rows: 1

   * - Rows, bottom up
     - Devices
   * - sink0 to sink11
     - the sink and replica array of ldo_cbuf
   * - cb_n_bias, cb_n_reference, cb_n_knee
     - the small N devices of ldo_cbuf: start-up pull-down and inverter, XKT, XCGR, the sink
       reference, the common-gate diode and its triode replica
   * - cb_p_vin, cb_p_wells
     - the small P devices of ldo_cbuf, then XSH, XHLP and XSPS in n-wells on their own bodies
   * - source0 to source6
     - the source and diode array of ldo_cbuf
   * - ea_mirror, ea_tail, ea_pair_a, ea_pair_b
     - ldo_ea, with XCG of ldo_cbuf next to the tail, where V2 is
   * - resistors
     - Xtail_res and XRS (rhigh, bent)
   * - buf_n, buf_source, pass, buf_wells
     - ldo_buf, ldo_ff and ldo_pass; the follower, the clamp and the feed-forward bias sit in
       n-wells on their own bodies

Matching
--------

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement
   * - Input pair, Xinp1-4 and Xinn1-4
     - two rows, ABBA over BAAB, a dummy at each end of each row and a tap between every two
       devices, so both halves share one centroid
   * - Mirror, Xdiode1-2 and Xsource1-2
     - one row, Xdiode2 Xdiode1 Xsource1 Xsource2, mirror-symmetric about its middle, with a dummy at
       each end
   * - Sink and replica, XSNK1-10 and XREP1-10
     - one 5 x 10 array of 12.5u/10u units in a ring of dummies; each row is one series position,
       with four sink units and one replica unit, whose column moves by one each row and mirrors
       between rows r and 9 - r
   * - Source and diode, XSRC1-5 and XPD1-5
     - one 5 x 5 array of 8u/10u units in a ring of dummies; the diode unit of each row sits on the
       diagonal

Every unit of an array is the same PCell with the same gate bar, stubs and taps around it. Dummies
have drain, gate and source on their body net, so LVS drops them.

Wells, taps and parasitics
--------------------------

Each run of P devices on one body gets one n-well with its own ntap1 on that body's track. Taps sit
in the channels between stubs, so every device has taps above it. In the amplifier's tail row
XCG's 14 um fingers raise the channel about 19 um above the active of the short N devices, so a
GND tap stands beside each N device there. Every part of each N active outside the n-wells lies
within 20 um of a substrate tie (rule LU.b), 19.83 um at worst, at Xtrip_clamp, and every part of
each P active within 17.98 um of its own well's tap (rule LU.a), as ``layout/tie_reach.py`` measured
them in run L (design notes, section Runs). The n-well is drawn at least 1.8 um past every tap,
because the kit grows nBuLay under n-well shrunk by 1 um and a tap's own nBuLay must lie wholly
inside it.

V2 and V1 set the supply rejection, so their tracks stay short and sit next to VIN or to nets that
follow VIN. The lanes run side by side for hundreds of um, so nets that follow VIN (PBIAS, the source
gate, the mirror) are kept apart from nets held to GND or VOUT, with VIN and GND lanes between the
groups. C2 is drawn with its top plate on V2 and its bottom plate on VIN, as in the schematic, so
the VIN plate shields V2 from the substrate.

The restart devices sit with their blocks. The V2 floor (XFLOOR) and the output limiter's switch
are in the amplifier's tail row beside XCG, each with its V2 terminal on the shared middle strip of
two fingers. The limiter's P mirror and first stage sit at the edge of their VIN n-well, beside its
pair and small N devices, so that trip, tref and tripn stay short, because their wiring sets how
fast the limiter lets go. The gate drive limit (XAW) and the limiter's copy of the pass device sit
under V1's lane, which runs down to that row for their gates, so that V1 and V2BUF stay short. The
limiter's sink has an n-well of its own on VOUT at the row's right end. ngate's clamp follower
XHLP2 sits next to XHLP in ngate's n-well, in four parts with a tap between, for the latch-up rule's
20 um to a well tie. REARM reaches the latch's and the buffer's re-arm switches on its own lane.

Ports
-----

Every port is labelled on its Metal3 lane in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Where
   * - VIN, GND, VOUT, NBIAS, PBIAS, FB, VREF
     - lanes at the left of the rows
   * - V2
     - its lane over the middle of the pair and the source array
   * - V2BUF
     - its lane at the right of the follower; V2 and V2BUF are not joined inside the core
   * - REARM
     - its own lane at the left, among the nets held to GND

Changing a device
-----------------

Each block's devices stand in a table just before the row that places them, with name, PCell, w,
l, fingers, drain, gate, source and body. To resize a device, edit its entry. To add one, add an
entry, and add a track for any new net to the row's list. A net that appears in more than one row
also needs a lane. The script stops before writing the GDS if two nets touch or come closer than
their spacing rule. ``make layout`` then measures how far each part of every active lies from its
tie (``layout/tie_reach.py``) and fails over the latch-up rules' 20 um: signoff's drc runs the kit's
deck, which flags an active only where none of it comes within 20 um of a tie. A device added to a
row of tall devices may need a tap of its own beside it. You can then check the match alone in
seconds with
``signoff extract signoff/ldo_core.toml ldo_core``, and the drawn checks with
``signoff run signoff/ldo_core.toml --only drc,lvs,pex``.

Results
-------

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc, kit's KLayout deck
     - no errors
   * - latch-up reach of every part of each active (``layout/tie_reach.py``)
     - LU.b 19.83 um and LU.a 17.98 um at worst, against 20 um (run L)
   * - lvs
     - matched
   * - pex
     - passed
   * - psrr at 1 MHz, 60 uA, extracted
     - 26.85 dB at worst (ss_cold, 1.5 V) and 29.99 dB at best (ff_hot, 2.2 V), against 25 dB
       (run K2); 28.3 to 31.1 dB before the restart devices, whose terminals on V2 and V2BUF and the
       longer wiring of V2 cost about 1.2 dB, and 27.13 dB at worst before the limiter was redrawn
