# ca_core layout

The integrating core ca_core (the current amplifier ca with its two ca_in inputs, the CMFB cmfb
and the split integrating capacitor CI) is drawn by layout/ca_core.tcl, a Magic script that reads
the ca_core subcircuit and everything under it from spice/*.spice, flattens it, places every
device with the kit's generators (`magic::gencell`) and routes every net. A changed netlist is
drawn again by `make layout`, which writes build/layout/ca_core.gds. Only the table of matched
groups at the top of the script follows the netlist by hand.

![ca_core layout](layout_ca_core.png)

The picture is drawn from build/layout/ca_core.gds by `tclsh layout/ca_core_png.tcl`. Sections 1
to 6 record the first cut. The current drawing differs from it as follows (merge of 2026-12-23,
figures from `signoff run signoff/ca_core.toml -j 1` and nl runs on the extracted core, see
Design failures, "Commutated drains in the drawn core").

- It has 20 rows and measures 618.1 x 642.4 um, for revision 2 of the current amplifier.
- The nodes that a CK switch moves are kept short. MODn's four switches stand beside the
  common-gate row, and the swap switches of the mirror and sink units beside their rows. dx and
  dr are joined by a short metal3 link next to the devices instead of the spine, and carry 12.9
  and 11.9 fF (80 and 85 fF before). The mirror and sink drains carry 7 to 17 fF.
- DRC, LVS, extraction and the planted fault pass. core_offset at slow over 40 seeds reads
  -1.23 to +1.01 % FS (sigma 0.54).
- The nonlinearity at fast fell from 1.48 to 0.49 % FS, against 0.29 % FS with the core's
  schematic.

## 1. Floorplan

Devices stand in rows of one kind (NMOS, PMOS, MIM), each inside its own generated guard ring
(p-tap for NMOS, n-tap in its n-well for PMOS, all tied to VSS and VDD). The matched groups take
one row each, then the MIM pairs, then the free devices in netlist order, wrapped at 200 um. The
rows are listed below from the bottom up, as build/layout.log prints them.

| row | contents | devices |
|---|---|---|
| 0 | output mirror units XMPDP, XMPOP, XMPDN, XMPON (PMOS, W 2 / L 20) | 8 + 2 dummies |
| 1 | output sinks XSP, XSN (NMOS, W 1 / L 20) | 12 + 2 dummies |
| 2 | input bias sinks XIB of XINP and XINN | 6 + 2 dummies |
| 3 | booster inputs XBI of XINP and XINN | 2 + 2 dummies |
| 4 | common-gate devices XCG of XINP and XINN | 2 + 2 dummies |
| 5 | booster loads XBL of XINP and XINN | 2 + 2 dummies |
| 6 | CI halves XCI1, XCI2 (19.4 um square MIM) | 2 |
| 7 | loop compensation XCC of XINP and XINN | 2 |
| 8 | CMFB compensation XCCP, XCCN | 2 |
| 9 to 12 | free NMOS of ca and cmfb | 49 |
| 13, 14 | free PMOS of ca and cmfb | 20 |

CI is split into two antiparallel halves, so OUTP and OUTN each see one top plate and one bottom
plate. The drawn core measures 449.1 x 453.4 um (2.036e5 um2, figure ca_core.area_um2). Area was
not a goal of this cut.

## 2. Routing

Each row has a channel below it for gate nets and a channel above it for source, drain, body and
capacitor nets. A net takes one metal2 track in every channel where it has a terminal. MOS
terminals reach their track on a vertical metal1 strap from a contact on the device's local
interconnect, and MIM plates on a metal4 strap that drops to metal2 through a via stack. A net
that appears in more than one channel is joined by a metal1 spine at the left of the rows, one
column per net. Tracks and spines are 0.32 um wide on a 1.6 um pitch, twice the pitch first
drawn, which took the coupling between the summing nodes P and N from 41 to 27 fF. Every port
is labelled on its metal2 track in the top cell.

The tracks of a channel are sorted by net name, and nothing else makes the two halves of a
differential pair alike. Their wiring capacitances are listed below, from the extraction of
`signoff run signoff/ca_core.toml` (Magic, capacitance only, all couplings summed).

| net pair | total (fF) | between the two (fF) |
|---|---|---|
| P, N (summing nodes) | 105, 108 | 27 |
| DP, DN (mirror diodes) | 154, 156 | 39 |
| GOP, GON (booster outputs) | 95, 104 | 19 |
| OUTP, OUTN | 221, 207 | 97 |

About half of the 97 fF between OUTP and OUTN is what Magic extracts at the edges of the two CI
halves themselves (18 fF for a lone 14 um MIM). Together with the loads to ground, the outputs
carry about 10 % more differential capacitance than the 1.5 pF of CI (section 4). The whole core
carries 3164 fF of wiring capacitance (figure ca_core.wiring_fF).

## 3. Matching

Each matched group is one row in common-centroid order with a dummy of the same size at each end.
Dummies have every terminal on their body net, so LVS drops them. The orders below come from the
script's table and are printed in build/layout.log.

| group | classes | order in the row |
|---|---|---|
| mirror | DP, OP, DN, ON (two series units each) | DP OP DN ON ON DN OP DP |
| sink | SP, SN (six units each) | SP SN SN SP SP SN SN SP SP SN SN SP |
| inbias | XINP, XINN (three units each) | P N P N N P |
| boost, cgate, bload | XINP, XINN (one device each) | P N |

With an odd number of units a class, the inbias row is interdigitated but not exactly
common-centroid (centroids 0.33 unit apart).

## 4. Verification

The state of the checks at this cut is given below. DRC, LVS, extraction, the fault and
core_offset are from `signoff run signoff/ca_core.toml -j 1` on the extracted layout. The nl
line is from `signoff sim signoff/capwidth.toml nl --corner tt`, with ca_core simulated from its
extraction and every other block from its schematic.

| check | result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS (Magic extraction, netgen) | 107 devices and 17 ports match |
| pex | 3164 fF of wiring, capacitance only |
| fault spine_via_missing | caught by LVS |
| core_offset, tt, nominal | 0.76 % FS extracted, 0.37 % FS schematic |
| core_offset, slow, 40 samples, extracted | -43.9 to 53.5 % FS, sigma 23.0, 15 outside +-20 % FS |
| core_offset, slow, 40 samples, schematic | -42.3 to 46.1 % FS, sigma 23.2, 15 outside |
| nl at tt, dC = 0.0725 to 0.29 pF | 9.49, 13.84, 18.23, 22.68 us after six periods |
| nl at tt, dC = 0 | a spurious EQ at 250 us, then one 16.05 us pulse |

The core_offset row fails on the schematic by the same amount, so its spread comes from the
mismatch of the mirror and sink units, not from the drawing. Its bench (benches/core.sp) is a
stand-in that uses the method of benches/offset.sp on ca_core alone.

The four upper nl points settle to a span of 17.59 us a full scale and a pedestal of 5.09 us
(straight line through them), close to the schematic. The dC = 0 point fails as follows. At the
pedestal the comparator must already be high when CK falls, and vd then stands only a few mV
above zero. A copy of the nl deck at dC = 0 that also saves OUTP and OUTN (tt, not committed)
was run on the schematic and on the first drawing (0.8 um pitch). From the same start, vd rose by
137 mV in the first phase A on the schematic and by 122 mV on the extracted core, because the
outputs' wiring adds about 10 % to the differential capacitance of CI. vd at the CK fall settled
towards 13 mV on the schematic and fell to 7 mV on the extracted core, inside the comparator's
hysteresis of 5 to 15 mV. In the nl run of this drawing the pulse at 225 us then starts 0.12 us
late, glue's flop L records a period with no pulse, and EQ empties CI at the next CK rise. The
nl post reads the last two pulses (5.02 and 16.05 us), hence a pedestal of 10.5 us and 23 % FS
of nonlinearity.

## 5. Limits of this cut

- The pedestal margin above is the first item to close, in the design (glue's flop L samples Q
  exactly at the CK fall) and in the layout (shorter output tracks, or CI trimmed for the wiring).
  With the next CI of about 0.75 pF the same wiring is about 20 % of CI.
- The routing is not symmetric by construction. The halves of each pair differ by 2 to 9 % of
  wiring capacitance (section 2), which adds about 0.4 % FS of offset at tt (section 4).
- The benches that open a loop inside the core (benches/input.sp, benches/cmfb.sp) run on the
  schematic, since the extracted core has no wire to open.
- Resistors (res_high_po) and kit devices with m are placed and routed by the script, and were
  checked by DRC and LVS on a trial netlist only.
- Subcircuit parameters are not evaluated, so every device size must be a number in the netlist.
- Antenna rules are not run.

## 6. Failures met

- **Metal3 pads under the minimum area.** The metal2-to-metal4 via stacks of the MIM straps had
  0.4 um square metal3 pads (0.16 um2, limit 0.24 um2), found by both DRC decks. Fix: 0.5 um pads.
- **Generated cells renamed by a path.** Saving a generated cell to a path named it after the path,
  so the GDS top cell was no longer ca_core. Fix: the script saves by bare name in the cells folder.
