# ca: offset budget

All figures on this page come from schematic simulations (signoff sim, 2026-12-23) of the ca
revision that moves MODn to the common-gate drains. Nothing here is extracted.

## 1. How the offset arises

The sensor pins never switch. Each input's bias sink and return source sit before MODn, so
their mismatch reaches the mirrors as a square wave at CK and cancels over the period. The two
units of each PMOS mirror exchange the diode and output roles at every CK edge, and the two
output sinks exchange outputs, so a unit's current error ε enters with opposite signs in the
two halves. What is left on CI is ε (I1 - I0) / 4, where I1 and I0 are the unit's mean current
in the two halves of the period. At CX = CR the mirror of DN sees the largest difference
(about 17 nA: the sensors' common-mode current reverses and IM sits on DP for most of the
period), the mirror of DP about 1.3 nA and each output sink about 11 nA. The mirrors' slow gate
lines follow a swap with a time constant of several microseconds, which lowers the residue
further. On CI, 1 % FS is 35 pA averaged over a period.

Devices that are not swapped enter directly. The cascodes over the output sinks and mirrors
set the drain voltage at which the swapped units work, so their threshold mismatch is a
first-order term. The CMFB's pairs move only the common mode.

## 2. Shares of the matched groups

The shares below combine the kit's threshold mismatch (3.4 mV um for nfet, 7.4 mV um for pfet)
with a sensitivity found on the core bench (benches/core.sp) at the slow corner without
mismatch: a 1 mV source was placed in series with the gates of one device or unit, and the
change of core.offset_pct_fs was read. These sensitivity runs were made on copies of the
bench's netlist and are not a committed bench. They ran with an earlier compensation of the
CMFB (feedforward capacitors instead of the present 1.8 pF to VSS), which moves only the
common mode. Each group's share is the sensitivity times
sqrt(2) times the threshold sigma of one unit, since the two units of a group enter with
opposite signs.

Table 1 gives the share of each group (sigma, % FS).

| group | instances | unit area (um2) | sigma Vth of a unit (mV) | sensitivity (% FS / mV) | share (% FS) |
|---|---|---|---|---|---|
| MP, mirror of DN | XMP3, XMP4 | 216 | 0.50 | 0.49 | 0.35 |
| MP, mirror of DP | XMP1, XMP2 | 216 | 0.50 | 0.055 | 0.04 |
| MS, output sinks | XMS1, XMS2 | 120 | 0.31 | 0.70 | 0.31 |
| MC, PMOS output cascodes | XMCOP, XMCON | 16 | 1.85 | 0.043 | 0.11 |
| MC, PMOS diode cascodes | XMCDP, XMCDN | 16 | 1.85 | 0.031 | 0.08 |
| MC, NMOS cascodes | XNCOP, XNCON | 16 | 0.85 | 0.031 | 0.04 |
| IR, return sources | XINX.XIR, XINR.XIR | 153 | 0.60 | 0.007 | 0.006 |
| IS, input sinks | XINX.XIS, XINR.XIS | 256 | 0.21 | 0.011 | 0.003 |
| cmfb sensing pairs | XA1, XB1 | 10 | 1.07 | 0.0005 | 0.001 |
| root sum of squares | | | | | 0.49 |

## 3. Check against the benches

Table 2 compares the sums with the mismatch runs (40 fixed seeds at the slow corner).

| run | sigma (% FS) | range (% FS) |
|---|---|---|
| Table 1, threshold terms only | 0.49 | |
| core bench, `signoff sim signoff/capwidth.toml core --corner slow --samples 40` | 0.59 | -1.38 to +1.06 |
| offset bench, `signoff sim signoff/capwidth.toml offset --corner slow --samples 40` | 1.29 | -5.12 to +0.67 |

The threshold terms carry about 70 % of the variance of the core bench. The rest comes from the
kit's other mismatch parameters (current factor and mobility), which the table leaves out, and
from devices outside the listed groups. The offset bench adds the ramp's and the DACs' own
mismatch, its 5 pF pins and the corner's pedestal error (mean -1.75 % FS at slow), so its spread
is wider than the core's.

## 4. Drift over temperature

A part is trimmed at 27 C. The offset of each seed then changes with gm/I of the units, which
rises by a factor of about 1.2 from 27 to -40 C. Table 3 gives the row offset_drift
(benches/drift.sp: ca_core alone at 27, -40 and 85 C in one sample, slow process, 40 seeds),
from `signoff sim signoff/capwidth.toml drift --corner slow --samples 40`.

| figure | sigma (% FS) | range (% FS) |
|---|---|---|
| offset at 27 C | 0.45 | -1.14 to +0.69 |
| offset at -40 C | 0.59 | -1.38 to +1.06 |
| offset at 85 C | 0.37 | -1.03 to +0.41 |
| drift_pct_fs, larger change from 27 C | 0.16 | -0.23 to +0.39 |

The limit is +-1.5 % FS. The deck's steered currents come from the bench and do not drift, so
the figure leaves out the drift of the ramp's and the DACs' own mismatch.
