Nevis library reference
=======================

Nevis is loaded into Magic as a Tcl package, with the kit's magicrc::

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc script.tcl

    lappend auto_path lib
    package require nevis

Every tiler first computes a placement plan, a Tcl dict that lists each leaf instance, dummy, wire, contact and ring band with its net. ``nevis::emit`` then writes the plan's subcircuit to ``build/spice/CELL.spice`` and paints the plan into ``build/mag/CELL.mag`` and ``build/gds/CELL.gds``. A plan can be computed in plain ``tclsh`` without Magic, which is how the pattern tests check it. If anything fails, the tiler stops with a message that names the option, and no layout or subcircuit of the cell is left behind.

Lengths in plans are integer nanometres on the 5 nm grid. Tiler options take micrometres.

Leaf cells
----------

Leaf cells are committed under ``leaf/`` and redrawn by ``make leaves`` from ``leaf/make_leaves.tcl``, which calls the paint procedures in ``lib/nevis/leaf.tcl``. No kit generator is used.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Contents
   * - ``nmos_wW_lL``, ``pmos_wW_lL``, ``pmoslvt_wW_lL``
     - one nfet_01v8, pfet_01v8 or pfet_01v8_lvt finger of width W and length L (um, with ``p`` for the point), a 0.43 um source or drain region on each side with a contact column and li1, poly end caps of 0.13 um; the p leaves carry their n-well
   * - ``ptap_wW``, ``ntap_wW``
     - a 0.43 um wide substrate or well tie of height W with its contact column and li1, used at the left end of every transistor row
   * - ``res_wW_lL``
     - one res_xhigh_po unit of body width W (0.35, 0.69 or 1.41 um), a uhrpoly body between two xpc heads of 2.16 um, each head holding one 0.19 x 2.0 um licon slot under li1; L is the length that Magic extracts and the model takes, the drawn body plus 0.16 um
   * - ``mim_wW_lL``
     - one cap_mim_m3_1 unit with a W by L um mimcap, a metal3 bottom plate 0.14 um larger than the mimcap on three sides and 0.41 um larger below (room for a via2 or via3 to the plate), and a 1.2 um square mimcc contact under a metal4 pad in the upper right corner
   * - ``moscap_wW_lL``
     - one nfet_01v8 finger of width W and length L for ``nevis::moscap``, with its gate carried 0.475 um below the diffusion to a poly contact strip under a metal1 gate bar, source and drain columns on li1 up to a p tap strip 0.4 um above the diffusion, and a metal1 tap bar on the strip

Fingers abut at a pitch of 0.43 um plus L, so neighbouring fingers share one source or drain region. A tiler that needs a size with no leaf stops with a message that names the leaf.

Resistor units are placed side by side at a pitch of W plus 0.21 um (0.56 um for W 0.35) and rows of units one 0.21 um gap apart. The 0.21 um poly spacing (poly.2 in the kit's KLayout deck and Magic's rules) is the least legal gap in both directions, and the heads are the least length that holds the 2.0 um slot. The committed units are ``res_w0p35_l8p5`` (62.5 kOhm at tt) and ``res_w0p35_l34`` (250.6 kOhm).

A mim leaf keeps its metal4 small, because Magic extracts metal4 over the bottom plate as capacitance between the terminals in parallel with the device. The pad adds 0.32 fF to the unit's 206 fF. Mim leaves abut at a pitch of the mimcap width plus 1.48 um and the mimcap length plus 1.75 um (11.48 by 11.75 um for the 10 um unit). The horizontal pitch is the least legal one for separate bottom plates, where capm.2b of the kit's KLayout deck (1.2 um between bottom plates, each taken as the mimcap grown by 0.14 um) and Magic's capm.11 (1.34 um from a mimcap to other metal3) bind together. The wider lower margin adds 0.27 um to the vertical pitch, which Magic's capm.11 alone sets.

Rows and routing
----------------

The transistor tilers and the block scripts place their devices with ``nevis::rows::build``; the resistor and capacitor arrays have their own routing, described with their tilers. A cell is a stack of rows. A device row holds fingers of one type that share diffusion, with a tie at its left end. A macro row holds cells made by other tilers. Each device row has a channel below for its gates and a channel above for its diffusions, and each macro row has a channel above for its pins.

Every net of a channel gets one horizontal met1 track, 0.26 um wide on a 0.46 um pitch. Diffusion and gate terminals reach their track with a vertical li1 stub and an mcon, and macro pins with a met2 stub and a via. A net that appears in two channels, and every port, gets a vertical met2 column with a via at each of its tracks. A column is placed as near the mean position of its net's terminals as it can be while it keeps clear of every device band, macro and other net's pin stub that its span crosses, and a pitch away from every other column beside it. Port columns run to the top edge of the cell, where the port is labelled on met2; the other columns are labelled too, so benches can probe inner nets in a layout copy. Stubs of different terminals never share an x position within a channel, so tracks, stubs and columns cross without contact except at their own net.

A macro's pins need not all lie on its top edge on met2. A pin in the upper half of the macro's outline is taken up to the channel above the row, and a pin in the lower half down to a channel that the row then has below its macros. A pin on met1 or met3 gets a via to its met2 stub at the pin. A met4 pin, such as the dummy net of ``nevis::caparray``, is carried on met4 straight out of the macro and dropped to met2 0.45 um beyond its edge, because met3 near the MiM units would break capm.11. A macro can also be placed turned by 90, 180 or 270 degrees clockwise (``orient``, as in Magic). A half turn swaps the pins above and below. A quarter turn puts the pins on a side, where each pin climbs its own met2 lane to the channel above, the highest pin on the lane nearest the macro. Mirror mode does not turn macros.

Mirror mode builds a cell that is symmetric about a vertical axis. Its rows describe the right half, and the left half is their mirror image with the nets renamed by a map (x to y, INP to REFP and so on). A row marked as a center row is drawn once across the axis and may hold only nets that the map keeps. Tracks of mirrored channels are split at the axis and carry a net on the right and its image on the left, and every column has its image. A net that both halves use gets a bridge track at the top joining its two columns. Bridges come in pairs of a net and its image, separated by tracks of the ring net, so the two nets of a pair see the same wiring.

A mirrored device row may also hold middle segments, which are drawn once across the axis ahead of the row's own and, like a center row, hold only nets that the map keeps. A row may hold middle segments alone, and its tie then takes its width from the first of them.

Two options of ``nevis::rows::build`` for mirrored cells are off unless a block script asks for them, and only the comparator does. With ``-cross 1`` a net and its image that a mirrored channel both carries cross the axis in that channel instead of on bridges at the top, in the lowest channel that carries both. Their two tracks become the channel's farthest from the terminals, one track apart, so that no other net's stub passes the crossing. Both tracks stay split at the axis. The first net climbs on met2 at the axis from its track on the right to the other track on the left, and its image climbs 0.6 um either side of the axis through a short met1 jog on the track between. The two halves are therefore mirror images but for those two climbs off the axis, and columns keep 1 um from the axis. A channel holds one crossing. A row's ``cross`` key lists nets whose images its upper channel carries as well, so that a pair that shares no channel can cross there. A net that crosses needs a column only where its own half has it in two channels.

With ``-pack 1`` the cell is laid out twice. The second time, consecutive nets of a channel whose tracks lie at least 0.6 um apart share one track, and every column keeps the place that the first layout gave it. No net passes another within its channel, so a column that cleared a pin stub or another column in the first layout still clears it. A diffusion whose net has no other terminal in the cell, is no port and has no image on the other side gets no stub.

Columns are placed ports first, then the other nets in the order of their lowest channel, and shielded nets last (below), so a column placed later stands farther out when the places near its terminals are taken. ``-first NETS``, in any cell, places the columns of the listed nets ahead of all others, in the order given. The comparator uses it to put the columns of its held gates next to the pairs, with static port columns between them and the clock columns. A listed net that needs no column is an error.

Shielded nets
~~~~~~~~~~~~~

``-shield NETS`` screens high-impedance nets from every other net of the cell, and only the quantizer asks for it, for its seven ladder taps. Each listed net runs between wires of a ground net, given by ``-ground NET`` or else the ring net, which must be a port. A shielded net cannot be a port or the ground net itself.

In every channel that carries shielded nets, they take the tracks nearest the row, each between two ground tracks, so that the stubs of the other nets leave the row without passing them. Neighbouring shielded nets share the ground track between them. A ground track runs one pitch past the shielded tracks beside it at both ends and takes a via to every ground wire that crosses it (stubs, lanes and columns). A shielded column stands between two ground columns one pitch away, which run one pitch past it at both ends and end on the ground tracks beside its tracks. Neighbouring shielded columns 0.92 um apart share the ground column between them. A shielded pin on a turned macro's side climbs its lane between two ground lanes, which rise from just above the next pin's lane to the ground net's own track in the channel above.

Wherever met2 of another net crosses a shielded track, the track is broken. A met1 bridge of the ground net joins the ground tracks on either side over the crossing wire and overlaps it by 30 nm on each side, and the shielded net passes beneath the bridge on li1 between mcons at the ends of its met1 pieces, 0.14 um from the bridge. The ground plane thus lies between the two nets at every crossing. Crossings with no room between their bridges for a met1 piece of the least area (0.32 um long) share one bridge, and a bridge longer than 3 um is wide metal and keeps 0.28 um from the pieces. A ground wire crosses a shielded track without a bridge. Local interconnect is 12.8 Ohm per square and an mcon 9.3 Ohm in Magic's extraction, so a bridge adds about 0.1 kOhm, which is negligible against the taps' source resistance of up to 1 MOhm.

A cell with shields is laid out twice. The first layout stacks each channel's shielded nets narrowest first, with adjacent ones swapped while that saves stubs crossing their tracks, and places the shielded columns after all others, those whose highest track is lowest first. The second layout stacks each channel again, swapping pairs of shielded nets from that order and from its reverse while fewer stubs and columns cross shielded tracks, counted with the columns of the first layout. A column that runs from the channel towards the row crosses the tracks nearer the row, and one that leaves it the tracks further out.

The router stops with a message that names the net when a shielded net cannot be screened. This happens for a crossing beside one of the net's own vias, crossings too close together for a piece of track between them, li1 that crosses a shielded track (a gate or diffusion stub in a device row), a shielded wire across the track of a net that is not shielded, and a ground track that meets no ground wire. ``-shield`` works neither in mirror mode nor with ``-pack 1``. A cell that does not ask for shields is drawn as before, and ``tests/shield.test`` holds the cases.

nevis::diffpair
---------------

::

    nevis::diffpair PREFIX -type nmos -w W -l L ?-fingers F? ?-pattern abba? ?-rows 1? ?-ring 0?

Draws two matched transistors A and B with a common source, and returns a dict with the cell name, the pin locations and the plan. The cell is named ``PREFIX_TYPE_wW_lL_fF`` (``_r2`` is added for two rows), so a schematic that instantiates another size does not match in LVS.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``-type``
     - nmos
     - nmos, pmos or pmoslvt
   * - ``-w``, ``-l``
     - required
     - finger width and length in um; a leaf of that size must exist
   * - ``-fingers``
     - 2
     - active fingers of each device, a multiple of twice the row count
   * - ``-pattern``
     - abba
     - the order of fingers in a row; abba is the only pattern that lets every finger share diffusion
   * - ``-rows``
     - 1
     - 1, or 2 for a cross-coupled pair whose second row swaps A and B
   * - ``-ring``
     - 0
     - 1 places the pair in its own guard ring on its bulk net

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - ``da``, ``db``
     - drains of A and B
   * - ``ga``, ``gb``
     - gates of A and B
   * - ``s``
     - common source
   * - ``b``
     - bulk, dummy gates and the outer diffusion of the dummies

A row of abba fingers starts and ends on a drain of the same device. One dummy finger at each row end shares that drain region, and its gate and outer diffusion are on ``b``. A dummy is therefore no shorted device, and LVS compares it. Both devices have the same centroid in every row, which the tests check from the plan. The tiler prints the centroid of A and B relative to the centre of the active fingers, and the count of dummies, in the form shown for ``nevis::mirror``.

.. figure:: pictures/tile_diffpair_small.png

   ``tile_diffpair_small``: nmos 1/0.15, two fingers each, in a p ring (``make pictures``)

.. figure:: pictures/tile_diffpair.png

   ``tile_diffpair``: pmoslvt 2/1, eight fingers each in two cross-coupled rows, in an n ring (``make pictures``)


nevis::mirror
-------------

::

    nevis::mirror PREFIX -type nmos -w W -l L -ratios {R0 R1 ...} ?-fingers 2? ?-pattern centroid? ?-rows 1? ?-diode 1? ?-dummies 1? ?-ring 0?

Draws a reference device and one output device for each further ratio, all on one gate and one source, and returns a dict with the cell name, the pin locations and the plan. Device k has ``Rk`` units of ``-fingers`` fingers each, so the output currents stand to the reference current as ``Rk / R0``. The cell is named ``PREFIX_TYPE_wW_lL_mR0_R1_..._fF``, with ``_g`` for a free gate, ``_i`` for the interdigitated pattern, ``_dN`` for N dummies at each row end other than one, and ``_rN`` for N rows.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``-type``
     - nmos
     - nmos, pmos or pmoslvt
   * - ``-w``, ``-l``
     - required
     - finger width and length in um; a leaf of that size must exist
   * - ``-ratios``
     - required
     - units of the reference and of each output, positive integers, each a multiple of the row count
   * - ``-fingers``
     - 2
     - fingers of one unit, even
   * - ``-pattern``
     - centroid
     - centroid or interdigitated
   * - ``-rows``
     - 1
     - rows of fingers; every device has the same number of units in each row
   * - ``-diode``
     - 1
     - 1 joins the common gate to the reference drain inside the cell; 0 makes the gate a port
   * - ``-dummies``
     - 1
     - dummy fingers at each row end
   * - ``-ring``
     - 0
     - 1 places the mirror in its own guard ring on its bulk net

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - ``g``
     - common gate, only with ``-diode 0``
   * - ``ref``
     - reference drain, and the common gate with ``-diode 1``
   * - ``out1`` ... ``outN``
     - output drains in the order of ``-ratios``
   * - ``s``
     - common source
   * - ``b``
     - bulk, dummy gates and the outer diffusion of the dummies

A unit is ``-fingers / 2`` pairs of fingers around a drain region of its device, and neighbouring units share a source region, so every finger of a row shares diffusion. Units are ordered by their ideal positions: unit i of a device with c units in a row of n wants the place (i + 1/2) n / c, and ties go to the device named first. A centroid row places half of each device's units this way and mirrors them, with the one odd count in the middle, so every device is centred in every row. Two devices with odd counts in one row cannot share that centre, and the tiler stops. An interdigitated row is spread whole, and every second row runs the other way. The dummy fingers at each row end have their gates and diffusion on ``b``, and the inner one shares the outer source region. Every dummy but the inner one is a shorted device, which LVS drops.

A finger near a row end sits closer to the end of its diffusion than one in the middle, so the kit's stress model gives it a higher threshold (see Stress-aware extraction). A pattern that gives the end fingers to one device therefore moves its current against the others. In the 1:2:4 test mirror out2 holds the fingers next to the end dummies, and with one dummy at each end its ratio error on the stress view was -1.27 % at tt and -1.51 % at ff (parasitics "c"), three times the mirror_ratio row. With three dummies it is -0.345 % at tt and -0.408 % at ff after rc extraction (Test structures). In the bias reference's output mirror (ratios 2:4:2:2, two interdigitated rows) IB1 holds every finger next to the end dummies, and on the stress view IB1 came out 3.23 % below twice IB2 at tt and 3.58 % at ff with one dummy at each end. With three dummies (``-dummies 3``) the first active finger lies 4.72 um from the end of its diffusion instead of 1.86 um, and the error is -0.69 % at tt (``signoff sim signoff/ctdsm3.toml bias_startup --corner tt,ss,ff``).

The tiler prints each device's centroid relative to the centre of the active fingers, and the count of dummies::

    tile_mirror_nmos_w2_l1_m1_2_4_f2_d3: out1 centroid 0.000 0.000 um
    tile_mirror_nmos_w2_l1_m1_2_4_f2_d3: out2 centroid 0.000 0.000 um
    tile_mirror_nmos_w2_l1_m1_2_4_f2_d3: ref centroid 0.000 0.000 um
    tile_mirror_nmos_w2_l1_m1_2_4_f2_d3: 6 dummies

Note that a finger next to a dummy has its source region to itself, while every other source region carries the current of two fingers. After rc extraction the device at the row ends therefore sees less source resistance and carries slightly more current (out2 of the 1:2:4 test mirror, +0.23 % at tt without sa and sb).

.. figure:: pictures/tile_mirror.png

   ``tile_mirror``: nmos 2/1, ratios 1:2:4, one centroid row, three dummies at each end, in a p ring (``make pictures``)

.. figure:: pictures/tile_mirror_large.png

   ``tile_mirror_large``: pmos 2/1, ratios 2:2:4:4, two interdigitated rows, in an n ring (``make pictures``)


nevis::resarray
---------------

::

    nevis::resarray PREFIX -strings {NAME COUNT ...} -w W -l L ?-rows 1? ?-dummy dummy? ?-ring 0?

Draws named strings of res_xhigh_po units in series in one array, and returns a dict with the cell name, the pin locations and the plan. The cell is named ``PREFIX_wW_lL_COUNT_COUNT...`` with the counts in the order of ``-strings`` (``_rN`` is added for N rows), so a schematic that asks for another size or count does not match in LVS. The tiler prints the centroid of every string relative to the array centre and the number of dummy units.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``-strings``
     - required
     - pairs of a string name (a letter, then letters or digits) and its unit count
   * - ``-w``, ``-l``
     - required
     - unit width (0.35, 0.69 or 1.41 um) and model length in um; a leaf of that size must exist
   * - ``-rows``
     - 1
     - rows of active units; the total count must be a multiple of it
   * - ``-dummy``
     - dummy
     - net of the dummy units
   * - ``-ring``
     - 0
     - 1 places the array in a p guard ring on ``b``

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - ``NAME_a``, ``NAME_b``
     - the two ends of each string, in the order of ``-strings``
   * - dummy net
     - both heads of every dummy unit
   * - ``b``
     - the third terminal of every unit, the substrate under the bodies

Every unit is one subcircuit line ``sky130_fd_pr__res_xhigh_po_W r0 r1 b l=L``, dummies included, which is what Magic extracts from the layout. The inner nodes of string NAME are ``NAME_1`` to ``NAME_n-1``.

The array is point symmetric about its centre. Each string's units in the lower half are shared out over the rows of that half in proportion to the count, as one block of neighbouring units per row, and the upper half is the image of the lower half through the centre. Every string therefore has its centroid at the array centre, and a linear gradient in any direction changes every string by the same ratio. An array with an odd number of rows and columns has a centre unit, which the one string with an odd count takes. Any other odd count stops with a message.

Neighbouring units of one string in a row form a run, joined head to head by li1 in a serpentine. Runs are joined in series by met1 and met2, one wire or column for each join of two runs. Contacts sit at the outer end of the heads, where Magic's resistance extraction gives the least resistance from a contact to the unit (about 18 Ohm, against about 37 Ohm at the middle of a head). A join of two heads by li1 alone extracts at 105 Ohm, so a join of two units in a run also has a met1 strap between contacts on its two heads, which brings it to 25 Ohm. Every join of two units then has the same contacts, and the strings' resistance per unit differs only by their wires and ports. Each band of heads carries five met1 tracks. The outer track holds the contacts and straps, and the other four carry wires, so a pattern that needs more than four wires over one band stops with a message. Ports leave on met2 columns, to the bottom edge from the lower half of the array and to the top edge from the upper half, and are labelled there. The dummy net is labelled at the top edge and ``b`` on the ring.

Dummy units form a ring around the active units, one at each end of every row and a full row below and above. Their heads are joined by li1 strips over the end columns and bars over the heads of the end rows. With ``-ring 1`` a p guard ring on ``b`` is placed 0.6 um outside the dummies. With ``-ring 0`` a small p tie on ``b`` (a closed ring around a 1 um square) is placed left of the bottom dummy row, 1.17 um from the units, and ``b`` is labelled on it (``tile_resarray_tie``).

Test structures are ``tile_resarray``, strings of 4, 8 and 12 units of 8.5 um in one row, and ``tile_resarray_large``, the first DAC's seven elements of 28 units of 34 um in four rows.

.. list-table:: Test structures
   :header-rows: 1

   * - Cell
     - Units, dummies
     - Size (um)
     - Resistance
     - Area per MOhm
   * - ``tile_resarray``
     - 24, 54
     - 16.66 x 41.06
     - 1.50 MOhm
     - 456 um2
   * - ``tile_resarray_large``
     - 196, 110
     - 30.66 x 232.67
     - 49.1 MOhm
     - 145 um2

One unit of 34 um on its pitch takes 86 um2/MOhm, and one of 8.5 um takes 115 um2/MOhm. The rest is dummies, ring and the routing margin at the edges.

.. figure:: pictures/tile_resarray.png

   ``tile_resarray``: strings of 4, 8 and 12 units of 8.5 um in one row, dummy ring and p ring (``make pictures``)

.. figure:: pictures/tile_resarray_large.png

   ``tile_resarray_large``: seven strings of 28 units of 34 um in four rows (``make pictures``)


nevis::caparray
---------------

::

    nevis::caparray PREFIX -caps {NAME COUNT ...} -w W -l L ?-dummy dummy? ?-ring 0?

Draws named capacitors of cap_mim_m3_1 units in one common-centroid array inside a ring of dummy units, and returns a dict with the cell name, the pin locations and the plan. The cell is named ``PREFIX_wW_lL`` followed by the counts in the order given (``tile_array_w10_l10_8_8_16_32``), so a schematic that instantiates another unit size or other counts does not match in LVS. The tiler prints the centroid of every capacitor relative to the centre of the active units, in um, and the number of dummy units.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``-caps``
     - required
     - pairs of a capacitor name (letters and digits, not ``b``) and its unit count; at most one count may be odd
   * - ``-w``, ``-l``
     - required
     - mimcap width and length of the unit in um; a leaf ``mim_wW_lL`` must exist
   * - ``-dummy``
     - dummy
     - the net of both plates of every dummy unit
   * - ``-ring``
     - 0
     - 1 places the array in a p guard ring on ``b``; 0 draws a small p tie on ``b`` beside it

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - ``NAME_top``
     - top plate of capacitor NAME, labelled on its top bus; one port for each capacitor, in the order of ``-caps``
   * - ``NAME_bottom``
     - bottom plate of capacitor NAME, labelled on its bottom bus
   * - the ``-dummy`` net
     - both plates of every dummy unit, and the shields
   * - ``b``
     - substrate, through the ring or the tie

The active units fill a grid with as many columns as the square root of the total count and as many rows as needed. Both sides are odd when a count is odd, so that capacitor can take the centre place. Every place and its image through the centre hold the same capacitor, which puts each capacitor's centroid on the centre, and spare places become dummy units in such pairs. Within that symmetry a seeded annealing search spreads the capacitors, so that no two units of one capacitor share an edge and every row and every column holds each capacitor in proportion to its count. Counts of 8, 8, 16 and 32 on 8 by 8 places give 1, 1, 2 and 4 units in every row and column, the 32-unit capacitor on one colour of a checkerboard. A ring of dummy units surrounds the grid.

Every active unit has its own top track and its own bottom track, each placed by the unit's row. The top track is a metal4 line in the channel to the right of the unit's column that runs up to the capacitor's top bus on metal3 above the ring. The bottom track is a metal2 line under the plates of the unit's column that runs from a via2 in the plate's lower margin down to the capacitor's bottom bus on metal3 below the ring. Top and bottom wiring therefore never cross or run side by side, and the bottom tracks are screened from the top wiring by the plates. A track's length and place depend only on its row, and every capacitor has the same mix of rows, so within the array the tracks add the same wiring per unit to every capacitor. The buses are shared, so their part per unit falls as the count rises. A metal4 shield on the dummy net runs along the left edge of every column, between the plates and the tracks of the neighbouring channel, and joins the dummy units' pads to a bar below the ring. The channel takes 0.63 um for each active row, which sets the horizontal pitch.

``benches/cap_ratio.sp`` measures every capacitor of ``tile_caparray`` at 1 MHz in three ways, each with every other port at AC ground: between its terminals (top driven, current into the bottom), at its top and at its bottom. For each way, each capacitor's capacitance per unit is compared with the capacitance per unit of all four together. ``benches/cap_ratio_post.py`` prints the worst of each way as ``error_ppm`` (between the terminals, the figure of the cap_ratio row), ``top_error_ppm`` and ``bottom_error_ppm``.

.. list-table:: tile_caparray after extraction (parasitics "c")
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``error_ppm``
     - -178
     - -157
     - -204
   * - ``top_error_ppm``
     - 4150
     - 3681
     - 4709
   * - ``bottom_error_ppm``
     - 8309
     - 7393
     - 9393

Capacitance from a terminal's wiring to other nets loads that terminal to AC ground and does not appear between the terminals. An integrator's gain depends only on the capacitance between the terminals, so that figure holds the row, and the other two are listed in ``signoff/pending`` as a weakness. The top and bottom figures follow mostly from the buses. Each bus holds 16 to 23 fF to the rest of the cell whatever its count, about 2.5 fF per unit of an 8-unit capacitor against 0.5 fF per unit of the 32-unit one. The buses of the smaller capacitors lie nearest the array, so the tracks of the larger ones run further and make up part of that difference at the top. Under the plates a bottom track couples only to the plates of other capacitors, and half the plates of every column belong to the 32-unit capacitor, which lowers its bottom figure by about 1 fF per unit.

.. list-table:: tile_caparray size
   :header-rows: 1

   * - Quantity
     - Value
   * - cell, ring included
     - 151.5 by 130.7 um, 19,808 um2
   * - unit pitch
     - 15.93 by 11.75 um
   * - units
     - 64 active in 8 by 8 places, 36 dummy
   * - active capacitance at tt
     - 64 by 206.0 fF, 13.19 pF
   * - capacitance density
     - 0.67 fF/um2 over the cell, 1.10 fF/um2 over the pitch cells of the active units

.. figure:: pictures/tile_caparray_small.png

   ``tile_caparray_small``: two capacitors of 2 units of mim_w5_l5 (``make pictures``)

.. figure:: pictures/tile_caparray.png

   ``tile_caparray``: capacitors of 8, 8, 16 and 32 units of mim_w10_l10 with a ring of 36 dummy units (``make pictures``)


nevis::moscap
-------------

::

    nevis::moscap PREFIX -w W -l L -columns C -rows R ?-mim 1? ?-ring 0?

Draws a capacitor from one net to ground: nfet_01v8 fingers with their gates on ``top`` and their sources, drains and body on ``bottom``, and with ``-mim 1`` a cap_mim_m3_1 square stacked above every finger. It returns a dict with the cell name, the pin locations and the plan. The cell is named ``PREFIX_wW_lL_cC_rR_mM`` (``store_w7p5_l8_c3_r6_m1``), so a schematic that asks for another size, count or plate option does not match in LVS, and ``nevis::moscap::parse`` gives the options back from the name. The tiler prints the number of fingers, the gate area and the side of the mim squares.

.. list-table::
   :header-rows: 1

   * - Option
     - Default
     - Meaning
   * - ``-w``, ``-l``
     - required
     - finger width and length in um; a leaf ``moscap_wW_lL`` must exist
   * - ``-columns``, ``-rows``
     - required
     - fingers in each row and rows of fingers, positive integers
   * - ``-mim``
     - 1
     - 1 stacks a mim square over every finger; 0 draws the fingers alone
   * - ``-ring``
     - 0
     - 1 places the capacitor in a p guard ring on ``bottom``; 0 leaves the substrate to the tap strips of the rows

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Function
   * - ``top``
     - every gate and every mim bottom plate, labelled on metal1 at the top of the gate spine
   * - ``bottom``
     - sources, drains, body and every mim top plate, labelled on the ring, or without a ring at the top of the tap spine

The plan holds one subcircuit line for each finger (``XM bottom top bottom bottom sky130_fd_pr__nfet_01v8 w=W l=L``) and, with mim plates, one for each square (``XC bottom top sky130_fd_pr__cap_mim_m3_1``, the top plate first as the kit orders it). LVS therefore compares every device with its size.

Fingers of one row share their source and drain regions, at a pitch of L plus 0.43 um, and rows stack at W plus 1.48 um. Every row has a p tap strip above its diffusion, so the body is tied within 0.4 um of every finger with or without the ring. The gate bars of all rows run left to a metal1 spine that carries ``top``, and the tap bars run right to a spine on ``bottom``, which meets the ring when there is one. Nothing else is routed within the rows.

The mim squares are the finger pitch less 0.84 um on a side (the least mimcap spacing, capm.2a), centred over the fingers, and all stand on one metal3 bottom plate that reaches 0.42 um past them. The bottom plate is on ``top``, joined to the gate spine by a metal3 tab in the first row. The top plates are on ``bottom``. A metal4 strap along each row joins their contacts to a bar over the tap spine, where the strap drops through a metal3 island to metal1. The island keeps 1.34 um from every mimcap (capm.11 in Magic, capm.2b_a in the kit's KLayout deck), which sets the tap spine's place. With the top plates on ground, anything routed over the cell on metal4 or metal5 couples to ground and not to the tap, and the tap net stays at or below metal3, where it meets the gates.

The kit's older KLayout deck (``sky130A.lydrc``) refuses a mimcap that straddles diffusion, poly, li1 or metal1 (capm.10), which a mim square over a finger does. The deck signoff runs (``sky130A_mr.drc``) and Magic's rules have no such rule, and ``tile_moscap`` and the quantizer pass both.

The gate capacitance depends on the bias. At the quantizer's taps (0.73 to 1.07 V at tt) the fingers are in moderate inversion, and the kit's nfet model (BSIM4 capMod 2) places the inversion charge a depth X_DC below the surface, in series with the oxide. It also lowers the inversion charge by the rise of the surface potential with the gate. One 7.5 by 8 um finger at 1.07 V reads 458.82 fF as the kit has it, 502.40 fF on the same card with capMod 1, 501.93 fF by hand from the oxide and overlaps alone, 479.71 fF by hand with the charge centroid, and 458.84 fF by hand with the centroid and the surface potential (``pytest -m sim -s tests/test_moscap_crosscheck.py``). Poly depletion plays no part, as the card's ngate of 1e23 cm-3 leaves none.

``tile_moscap`` is one quantizer tap store: 18 fingers of 7.5 by 8 um in 3 columns and 6 rows under mim squares of 7.59 um, in a p ring.

.. list-table:: tile_moscap
   :header-rows: 1

   * - Quantity
     - Value
   * - cell, ring included
     - 30.38 by 56.62 um, 1720 um2
   * - finger pitch
     - 8.43 by 8.98 um
   * - gate area
     - 1080 um2, 63 % of the cell
   * - mim area
     - 1037 um2
   * - capacitance at tt, gate at 0.9 V
     - 10.39 pF, 6.04 fF/um2 over the cell

``benches/moscap.sp`` drives the gate of three copies of the extracted structure at 1 MHz, one at each of the ladder voltages of tap3 (vdd/2, the row's figure), tap0 (26/64 of vdd) and tap6 (38/64 of vdd), and measures the current into ``bottom``. ``benches/moscap_post.py`` computes a hand figure at each of the three gate voltages, which it reads from the bench's sources at the corner's vdd, from the devices of the tiler's subcircuit (``system/gatecap.py``). For every square it takes the kit's mim area capacitance on its side plus the corner's width bias (``system/kit.py``). For every finger it takes the capacitance area (W by L less 2 dlc) times Cinv, the slope of the inversion charge with the gate, plus cgso and cgdo times W. All card values come from the nfet_01v8 bin that ngspice takes for the finger in the kit's model files at the corner's process. Of the card values only cgso, cgdo and the threshold move with the process corner, and toxe stays at 4.148 nm.

In capMod 2 the inversion charge per unit area is Coxeff (Vgsteff - phi_delta). Coxeff is the oxide of toxp in series with the inversion charge centroid, eps_si over X_DC, and phi_delta is the rise of the surface potential above phis with the gate. The figure takes these steps, with card values binned at the drawn W and L:

#. phis = 0.4 + phin + kT/q ln(ndep/ni), with kT/q and ni at tnom (ni from 1.45e10 cm-3 at 300.15 K as BSIM4 scales it).
#. vth0 - vfb - phis. The kit's card gives no vfb, so BSIM4 derives it from vth0 and this term is k1 times the square root of phis. A vfb on the card would be taken as it stands.
#. The threshold, vth0 plus the corner's shift (``sw_vth0`` of nfet_01v8) plus kt1 times (T/tnom - 1) at the corner's temperature.
#. Vgsteff = Vg - vth - voffcv, the strong-inversion form of capMod 2's smoothed drive. A gate below vth + voffcv is refused, because the figure holds in inversion only.
#. X_DC = ados 1.9 nm / (1 + ((Vgsteff + 4 (vth0 - vfb - phis)) / (2e8 toxp))^(0.7 bdos)).
#. Coxeff = Coxp Cen / (Coxp + Cen), with Coxp = eps_ox/toxp and Cen = eps_si/X_DC.
#. K1ox = k1 toxe/toxm, and kT/q at the corner's temperature.
#. phi_delta = kT/q ln(1 + Vgsteff (Vgsteff + 2 K1ox sqrt(phis)) / (moin K1ox^2 kT/q)), whose slope with the gate is dphi_delta/dVg = 2 kT/q (Vgsteff + K1ox sqrt(phis)) / (moin K1ox^2 kT/q + Vgsteff (Vgsteff + 2 K1ox sqrt(phis))).
#. dCoxeff/dVg = Coxeff^2 X_DC 0.7 bdos s / (eps_si (1 + s) (Vgsteff + 4 (vth0 - vfb - phis))), where s is the power term of X_DC in step 5.
#. Cinv = Coxeff (1 - dphi_delta/dVg) + (Vgsteff - phi_delta) dCoxeff/dVg, with dVgsteff/dVg taken as 1.

The kit's card leaves out toxp, toxm, ados and bdos, which are then toxe less dtox, toxe, 1 and 1, as in BSIM4. A card that lacks vth0, k1, ndep, voffcv, kt1, tnom or moin, or gives one that cannot be read, stops the figure. BSIM4 would take moin as 15 when it is missing, but it is the fitted value of the surface potential term, so the figure refuses to guess it. At tt and 0.9 V the steps give phis 0.819 V, a threshold of 0.522 V, Vgsteff 0.551 V, X_DC 0.599 nm, Coxeff 4.6 % under eps_ox/toxe, phi_delta 73.5 mV with a slope of 0.060, and Cinv 9.9 % under eps_ox/toxe.

.. list-table:: Terms of Cinv at tap3 (``Gate.inversion_ratio`` in ``system/gatecap.py`` at each corner's bias)
   :header-rows: 1

   * - Term
     - tt
     - ss
     - ff
   * - gate, temperature
     - 0.90 V, 27 C
     - 0.81 V, 125 C
     - 0.99 V, -40 C
   * - kT/q
     - 25.9 mV
     - 34.3 mV
     - 20.1 mV
   * - Vgsteff
     - 0.551 V
     - 0.547 V
     - 0.587 V
   * - surface potential, -dphi_delta/dVg
     - -6.01 %
     - -7.87 %
     - -4.51 %
   * - change of Coxeff, (Vgsteff - phi_delta) dCoxeff/dVg over Coxeff
     - +0.42 %
     - +0.40 %
     - +0.45 %
   * - Cinv against eps_ox/toxe
     - -9.93 %
     - -11.72 %
     - -8.44 %

The surface potential term grows with kT/q, so it is largest at ss. The figure still leaves out several terms of capMod 2: the smoothing of Vgsteff near threshold (dVgsteff/dVg is below 1 by a term that grows with kT/q), the smoothing of Vgsteff - phi_delta near zero (VgDP, with its constants 0.001 and 0.004), the depletion charge, whose Coxeff factor also moves with the gate, the threshold's lateral-doping and narrow-width terms (4 mV at this size), the size factor on the corner's threshold shift, and cf. The post script prints ``capacitance_pf``, ``hand_pf`` with its gate and mim parts at tap3, ``hand_oxide_gate_pf`` (the gate part with the oxide alone), and ``error_pct``, ``low_error_pct`` and ``high_error_pct`` against the hand figure at each bias.

.. list-table:: tile_moscap after extraction (parasitics "c"), ``signoff sim signoff/tiles.toml moscap --corner tt,ss,ff``
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - ``capacitance_pf``
     - 10.386
     - 10.393
     - 10.297
   * - ``hand_pf`` (gate, mim)
     - 10.300 (8.144, 2.157)
     - 10.445 (7.981, 2.464)
     - 10.153 (8.280, 1.873)
   * - ``hand_oxide_gate_pf``
     - 9.035
     - 9.032
     - 9.037
   * - ``error_pct``, gate at tap3
     - 0.828
     - -0.505
     - 1.422
   * - ``low_error_pct``, tap0
     - -1.085
     - -3.156
     - 0.622
   * - ``high_error_pct``, tap6
     - 1.327
     - 0.661
     - 1.505

The moscap_hand row (within 5 % at tt, ss and ff) holds at all three corners, at 0.828, -0.505 and 1.422 % (``make tiles``, SIGNOFF PASS). The kit models the mim as the same area capacitance that the hand figure takes, so what remains lies in the gate part and the wiring. The extracted netlist adds 138.7 fF of wiring between the ports, which the figure leaves out. Less the mim and the wiring, the fingers hold about 8.09, 7.79 and 8.29 pF at tt, ss and ff against 8.144, 7.981 and 8.280 pF by hand (-0.7, -2.4 and +0.1 %). The ss shortfall is the largest, and the figure does not split it among the terms left out.

In the quantizer every tap has a ``store_w7p5_l8_c3_r6_m1`` with a ring, placed in the ladder's row. The quantizer was then 325.25 by 101.17 um (32,905 um2, ``make``), and 331.69 by 108.53 um (35,998 um2) with its taps shielded (Shielded nets); with the sampled comparators it is 387.40 by 133.61 um (51,761 um2, ``doc/quantizer.rst``). With CLK high, so that the sampled comparators' switches are open, the extracted taps hold 10.20, 10.35, 10.46, 10.54, 10.64, 10.71 and 10.78 pF for tap0 to tap6 at tt, each at its own ladder voltage, with the switches and the wiring included. Tap3 holds 1.5 % more than ``tile_moscap`` at the same 0.9 V (``pytest -m sim -s tests/test_moscap_crosscheck.py``, at 10 MHz so that the ladder's resistance adds nothing to the imaginary part).

.. figure:: pictures/tile_moscap.png

   ``tile_moscap``: 18 nfet fingers of 7.5 by 8 um under mim squares, in a p ring (``make pictures``)


nevis::guardring
----------------

::

    nevis::guardring CELL -around {X0 Y0 X1 Y1} ?-type p? ?-net VSS? ?-fill 0?

Draws one closed band of tap, li1 and met1, 0.43 um wide, whose inner edge is the given box, with contact strips along the middle of the band. A p ring is p+ tap on the substrate. An n ring is n+ tap in its own closed n-well band, 0.84 um wide (the least n-well width), or with ``-fill 1`` in one n-well that also fills the inside, for p devices. The ring cell is named ``CELL`` and labels its net on met1. A cell made by ``nevis::rows::build`` with a ring places a ring cell named ``CELL_ring`` around everything and joins it to the ring net's column, so the ring is a port of the cell it guards. An n ring around rows that are all p rows fills its inside.

LVS sees the ring's connection but not a gap in it. ``checks/ringcheck.py`` checks every ``*_ring`` cell in a GDS: each of its tap, li1 and met1 layers, merged, must be one polygon with one hole. An open ring is reported with its layer and the gap's location in the top cell, and the check exits with 1.

.. figure:: pictures/tile_ring_n.png

   ``tile_ring_n``: an n ring that shares the well of the pmoslvt pair inside it (``make pictures``)


nevis::gate
-----------

::

    nevis::gate inv
    nevis::gate nand2

Draws the logic leaves from finger leaves: an n row below and a p row above, each with its tie.

.. list-table::
   :header-rows: 1

   * - Gate
     - Ports
     - Devices
   * - ``inv``
     - A Y VDD VSS
     - nfet 0.5/0.15, pfet 1/0.15
   * - ``nand2``
     - A B Y VDD VSS
     - two series nfet 1/0.15, two parallel pfet 1/0.15

Test structures
---------------

``blocks/tiles/`` holds a layout script for each tiler and a hand-written schematic for each test structure, which instantiates the tiler's subcircuit by name. ``nevis::wrap CELL PLAN`` makes the top cell: one instance of the tiled cell and a copy of its port labels, so the ports are labelled in the top cell. ``signoff run signoff/tiles.toml`` takes every structure through DRC, LVS and extraction and simulates the matching rows of the tiles specification on the extracted netlists, the structures with transistors on their stress views (Stress-aware extraction).

.. list-table::
   :header-rows: 1

   * - Structure
     - Contents
     - Extraction
   * - ``tile_diffpair_small``
     - ``nevis::diffpair`` nmos 1/0.15, 2 fingers each, p ring
     - c
   * - ``tile_diffpair``
     - ``nevis::diffpair`` pmoslvt 2/1, 8 fingers each, two cross-coupled rows, n ring
     - rc
   * - ``tile_ring_n``
     - ``nevis::diffpair`` pmoslvt 1/0.5, 2 fingers each, in an n ring that fills its well
     - c
   * - ``tile_mirror``
     - ``nevis::mirror`` nmos 2/1, ratios 1:2:4, diode-connected, three dummies at each row end, p ring
     - rc
   * - ``tile_mirror_large``
     - ``nevis::mirror`` pmos 2/1, ratios 2:2:4:4, two interdigitated rows, free gate, n ring
     - c
   * - ``tile_resarray``
     - ``nevis::resarray`` strings of 4, 8 and 12 units of res_w0p35_l8p5 in one row, p ring
     - rc
   * - ``tile_resarray_large``
     - ``nevis::resarray`` seven strings of 28 units of res_w0p35_l34 in four rows, p ring
     - c
   * - ``tile_resarray_tie``
     - ``nevis::resarray`` two strings of 2 units of res_w0p35_l8p5, a tie in place of the ring
     - c
   * - ``tile_caparray_small``
     - ``nevis::caparray`` two capacitors of 2 units of mim_w5_l5, p ring
     - c
   * - ``tile_caparray``
     - ``nevis::caparray`` capacitors of 8, 8, 16 and 32 units of mim_w10_l10, p ring
     - c
   * - ``tile_moscap``
     - ``nevis::moscap`` 18 nfet fingers of 7.5 by 8 um under mim squares, p ring
     - c

.. list-table:: Benches
   :header-rows: 1

   * - Bench
     - Structure
     - Method
   * - ``pair_offset``
     - ``tile_diffpair``
     - bench-only 20 uA tail source and 50 kOhm loads, inputs about VDD/2; a DC sweep of the differential input in 10 uV steps and the input at which the two drain currents are equal, ``offset_uv``
   * - ``mirror_ratio``
     - ``tile_mirror``
     - a 10 uA reference into ``ref``, both outputs held at the reference drain voltage; each output current against its ratio times the reference, and the worst error with its sign, ``error_pct``
   * - ``string_ratio``
     - ``tile_resarray``
     - every string driven with the same voltage per unit about the 0 V body; each string's resistance per unit against that of all strings together, and the worst error with its sign, ``error_ppm``
   * - ``cap_ratio``
     - ``tile_caparray``
     - an AC run at 1 MHz with every other port at AC ground; each capacitor's capacitance between its terminals per unit against that of all capacitors together, and the worst error with its sign, ``error_ppm``
   * - ``moscap``
     - ``tile_moscap``
     - an AC run at 1 MHz with the gate at vdd/2; the capacitance against the hand figure from the kit's oxide, overlap and mim figures, ``error_pct``

signoff's LVS merges series resistors and does not compare resistor bodies, so a string one unit short is seen by the string_ratio row alone. The planted fault ``string_unit_shorted`` in ``signoff/tiles.toml`` (``tests/faults/short_unit.py``) covers the unit nearest the centre of the built ``tile_resarray`` with li1, and the row must fail on it. It reads 43,345 ppm at tt, the 12-unit string measuring 11 units.

Five tests marked ``sim`` compare a figure with a hand calculation or a second simulation at tt (``make signoff``):

.. list-table::
   :header-rows: 1

   * - Test
     - Simulated
     - Hand formula
   * - ``tests/test_pair_offset_crosscheck.py``: the offset bench on the schematic, once with load a 1 % larger; the offset moves by -gds/gm times the 5 mV change of the drain voltage, gm and gds of one finger from the operating point
     - -62.19 uV
     - -62.15 uV
   * - ``tests/test_resarray_crosscheck.py``: string r12 of the extracted ``tile_resarray`` against 12 units from sheet resistance, width bias and head resistance (``system/kit.py``)
     - 750,126 Ohm
     - 749,792 Ohm (+0.044 %)
   * - ``tests/test_caparray_crosscheck.py``: capacitor c1 of the extracted ``tile_caparray`` against 8 units from the model's area capacitance and width bias
     - 1.6514 pF
     - 1.6484 pF (+0.18 %)
   * - ``tests/test_moscap_crosscheck.py``: one 7.5 by 8 um finger at 1.07 V on the kit's bin card with capMod 1, against the oxide and overlaps read by ``system/gatecap.py``
     - 502.40 fF
     - 501.93 fF (+0.09 %)
   * - ``tests/test_moscap_crosscheck.py``: tap3 of the extracted quantizer at 10 MHz against the extracted ``tile_moscap`` at the same 0.9 V
     - 10.5475 pF
     - 10.3858 pF (+1.6 %)

.. list-table:: Results at tt, ss and ff after extraction, transistors with sa and sb (``signoff run signoff/tiles.toml``, spec/values.csv)
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - ``pair_offset.offset_uv``
     - -100 to 100 uV
     - -0.03
     - -0.02
     - -0.04
   * - ``mirror_ratio.error_pct``
     - -0.5 to 0.5 %
     - -0.345
     - -0.290
     - -0.408
   * - ``string_ratio.error_ppm``
     - -1000 to 1000 ppm
     - 150.1
     - 130.6
     - 176.6
   * - ``cap_ratio.error_ppm``
     - -2000 to 2000 ppm
     - -178.3
     - -157.0
     - -204.0
   * - ``moscap.error_pct``
     - -5 to 5 %
     - -7.198
     - -9.602
     - -5.614

Schematic-driven blocks
-----------------------

``nevis::netlist PATH CELL`` reads the instances of one subcircuit from a hand-written schematic, and ``nevis::segment`` turns a kit transistor line (``w``, ``l`` and ``m`` fingers) into a row segment. A block's layout script takes its device sizes from its schematic this way, so the two cannot drift apart.

The tiled structures of a schematic are read back from their cell names. ``nevis::diffpair::parse``, ``nevis::mirror::parse``, ``nevis::resarray::parse``, ``nevis::caparray::parse`` and ``nevis::moscap::parse`` each take a cell name and return the tiler's options as a dict (``prefix``, the sizes, and ``fingers``, ``ratios``, ``pattern``, ``rows``, ``diode``, ``counts``, ``columns`` or ``mim`` as the tiler takes them). A name that does not parse fails with a message that names it. The mirror and array procedures also rebuild the name from the options and fail when it differs, so a name that the tiler would spell otherwise (``w1p0`` for ``w1``, or ``_r1``) is refused as well. The names of resistor arrays and capacitor arrays hold the unit counts but not the names of the strings or capacitors, which the script chooses and which only name the ports. The op-amps' script ``blocks/ota/layout.tcl`` builds ``ota1``, ``ota2`` and ``ota3`` from their schematics this way, and ``blocks/bias/layout.tcl`` the bias reference.

Stress-aware extraction
-----------------------

Magic writes no sa, sb or sd, so the kit's layout stress parameters (saref, sbref, kvth0 and ku0 with their width and length terms, in the nfet_01v8, pfet_01v8 and lvt models) never act on an extracted netlist, and a dummy finger changes only some wiring capacitance. ``blocks/stress.py`` adds the three to every MOS line of the netlist that ``signoff extract`` writes for a cell, measured on the cell's built GDS. ``make stress`` writes ``build/extracted/stress/CELL.spice`` for the comparator, the bias reference, the three op-amps and the test structures with transistors, and ``signoff/ctdsm3.toml`` and ``signoff/tiles.toml`` name these files as the cells' extracted netlists, so every row of both specifications is simulated on them. A netlist with wire resistance is read as well: a device's terminal on a piece of a net (``NET__piece``) counts as on the net. The base netlist is written with ``signoff extract -D extracted=``, which clears the configured view for that call, because ``signoff extract`` otherwise compares the old stress view with the schematic first.

A gate is the overlap of poly and diffusion. Its channel runs along the side where source and drain touch it, and sa and sb are the distances from its two edges to the end of the active area (diffusion and tap) along that direction, through shared diffusion and across the other gates. sa is the side at the lower coordinate. Where the end of the active area differs along the width, the slices are combined as BSIM4 does, with 1/(sa + L/2) averaged over the width. Every finger is a device of its own (nf = 1), for which BSIM4 reads no sd, so sd is written as 0. The netlist carries sizes in um under the kit's ``.option scale=1.0u``, which ngspice applies to sa and sb as well.

Devices are paired with gates by position. Magic extracts the same GDS once more, flattened, in ``build/extracted/stress/work/CELL/``. The flat copy keeps the top cell's labels and the labels of each child cell renamed with the child's instance name (``Xcompare1/x``, which the netlist spells ``xcompare1_x``); labels further down are dropped, because Magic would name a net after any label on it. Each device's reference point must lie in exactly one gate whose length and width agree with the device's. The layout's nets take the netlist's names where their labels agree and the others by elimination over the devices that touch them. Devices of one kind (model, size and nets) are interchangeable in the netlist, and their values are handed out over that kind's lines in order. The step fails with a message that names the device, gate or net for a device in no gate or in two, a gate with no device, a size that differs, a net or device with no counterpart, a kind whose counts differ, and an unreadable GDS, .ext or netlist. ``devices.txt`` in the work folder lists every line's position, size, sa and sb.

.. list-table:: Stress views from ``make stress``
   :header-rows: 1

   * - Cell
     - MOS devices
     - sa and sb (um)
   * - ``comparator``
     - 45
     - 0.43 to 16.42
   * - ``bias``
     - 86
     - 0.43 to 21.88
   * - ``ota1``
     - 76
     - 0.43 to 115.4
   * - ``ota2``
     - 56
     - 0.43 to 33.32
   * - ``ota3``
     - 92
     - 0.43 to 73.44
   * - ``tile_diffpair``
     - 20
     - 0.43 to 13.3
   * - ``tile_diffpair_small``
     - 6
     - 0.43 to 3.33
   * - ``tile_ring_n``
     - 6
     - 0.43 to 5.08
   * - ``tile_mirror``
     - 20
     - 0.43 to 27.6
   * - ``tile_mirror_large``
     - 28
     - 0.43 to 19.0

``tests/test_stress.py`` draws single fingers with known diffusion on both sides, along x and along y, two fingers in one diffusion with their lines in both orders, and a diffusion whose end differs along the width, and compares sa and sb with the drawn figures. It also runs the step on the built comparator and holds the outer active fingers of both pair rows to 1.66 and 15.19 um, and, with one dummy deleted, the finger that lost it to 0.43 and 15.19 um. These are the leaf's figures (0.43 um of diffusion on either side of a 0.8 um gate, twelve fingers and two dummies in a row). Missing and garbled inputs and a device one database unit outside its gate must fail.

``system/lod.py`` computes the threshold and mobility shifts of the BSIM4 stress equations by hand from the kit's model cards, taking the bin that ngspice takes for the drawn size (a size on a shared bin limit goes to the bin defined last, which in the kit's files is the lower one). ``tests/test_lod.py`` compares them with one finger simulated at sa = sb = 0.3 um and at 3 um, at a bias the design uses, in both of the kit's model libraries. The hand drain-current shift is Id du0/u0 - gm dVth, with Id and gm the means of the two points, and it must lie within 20 % of the simulated shift with the same sign.

.. list-table:: Pair fingers at sa = sb = 0.3 um against 3 um, tt, ``pytest -m sim tests/test_lod.py``
   :header-rows: 1

   * - Finger and bias
     - dVth, hand and simulated
     - du0/u0, hand
     - dId, hand
     - dId, simulated
     - Ratio
   * - nfet_01v8 3/0.8 (comparator pair), gate 0.9 V, source 0.26 V, drain 1.2 V
     - +20.85 mV, +20.84 mV
     - -6.42 %
     - -341.3 nA
     - -294.2 nA
     - 1.160
   * - pfet_01v8_lvt 4/2 (ota1 pair), VSG 0.388 V, VSD 0.697 V
     - -15.46 mV, -15.46 mV
     - +5.78 %
     - +23.55 nA
     - +17.58 nA
     - 1.339

The threshold shifts agree within 0.01 %. The drain current of the pfet finger misses the 20 % because ngspice 45 applies no ku0 to BSIM4 version 4.5 cards, the version of every fet card in the kit's combined library but pfet_20v0's: a card with ku0 alone moves no current between the two distances at version 4.5 and -5.95 % at version 4.8, against -6.42 % by hand (``tests/test_lod.py``). Without the mobility term the hand figure is 1.017 of the simulated shift for the nfet and 1.105 for the pfet, where mobMod 0 also moves the mobility with the threshold. The stress views therefore carry the threshold part of layout stress only. The pfet case stays in the test as a listed miss, and the finding stands in ``signoff/pending``.
