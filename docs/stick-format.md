# Stick-diagram format

One file per cell, `cells/<cell>/<cell>.stick`. The converter (`ulvbootlabs.layout`) turns it into a Magic
`.mag` (primary; Magic paints it and saves it) or, as the fallback, a GDS written with gdstk. Both give the same
drawn layers (a test XORs them).

```
# comment                      anything after '#' is ignored
sites 5                        cell width in 0.46 um sites, 1..999 (may also stand inside a section, once per section)
[fast]                         a grid per build: [fast] and [sleep-lean], or one [all] for both
..=|.|=..                      15 grid rows, top row first; each row has 2 x sites - 1 columns
...
pin A input 3 5                pin NAME input|output|inout COLUMN ROW (inside a section: that build only)
```

## Text
The file is UTF-8 (a byte-order mark and CRLF line ends are read). It is data: nothing of it is ever evaluated.
- Numbers (`sites`, a pin's COLUMN and ROW) are written in the ASCII digits 0-9 and lie in their range (sites
  1..999; a pin inside the cell). `⁵`, `٥`, `５`, `5.0`, `-1` are not numbers here.
- A pin NAME is a plain identifier: ASCII letters, digits and `_`, starting with a letter or `_`, at most 64
  characters (`A`, `Y`, `EN_B`). It becomes a word of SPICE, Liberty, LEF, Verilog and Magic's Tcl, so `A[0]`,
  `A-B` or `A[expr{6*7}]` is a stick error on the pin's line, at the name's column. Names are told apart without
  regard to case (SPICE and LVS do), so `A` and `a` in one build is an error; `VPWR`, `VGND`, `VPB` and `VNB` are
  the row template's power pins and are not declared in a stick diagram.
- The cell's name is the file's name (`inv_4.stick` draws `inv_4`) and follows the same rule.

## The grid
- Column `j` (1 = first character) is at x = 0.23*j um: odd columns are site centres (pins, contacts, li1 straps),
  even columns lie on site edges (gates). The first and last columns are the cell's edge columns: only li1 and
  met1 may sit there (diffusion, poly and contacts must keep half a spacing from the neighbour cell).
- Row `i` (0 = bottom grid line of the file's section, i.e. its last line) is at y = 0.17 + 0.34*i um, on the
  0.34 um track grid. Rows 0-5 lie below the nwell edge (y = 2.04 um): diffusion there is n-type and gates are
  nfets. Rows 6-14 lie in the nwell: p-type diffusion, pfets. A li1 strap in row 0 or 14 joins the VGND/VPWR rail.
- The rails (met1 0.62 um and li1 0.17 um, stitched by mcon at every site centre), the nwell, the pwell label
  carrier and the power pins come from the row template; a stick diagram does not draw them.

## Symbols
| symbol | draws |
|---|---|
| `.` | nothing |
| `d` | diffusion |
| `G` | gate: poly over diffusion; nfet below the nwell edge, pfet above; the build picks the kit device |
| `K` | capacitor gate: like `G`, but always nfet_01v8_lvt in every build (MOS coupling capacitors; n region only) |
| `H` | high-Vt gate: like `G`, but always pfet_01v8_hvt in every build (a pfet of the fast build that must leak little; p region only) |
| `x` | diffusion contact: diffusion + licon + li1 |
| `t` / `T` | tap diffusion / tap contact (p-tap below the nwell edge, n-tap above) |
| `\|` `-` | poly (either direction; the symbol is only a reading aid) |
| `#` | poly filling its row (side by side with `G` or `#` it forms one wide shape: long gates, extensions) |
| `o` | poly contact: poly pad + licon + li1 (+ npc) |
| `+` | poly and li1 crossing, not connected |
| `*` | poly and met1 crossing |
| `=` | li1 |
| `v` | li1 + mcon + met1 |
| `m` | met1 |

Wires (poly, li1, met1) join every 4-neighbour that carries the same layer. Widths and enclosures come from the
rule values in `tech/row.toml` (kit rule IDs beside each).

## Errors
Bad input stops with `file:line:column: message` (one line, and a non-zero exit from `check-stick`), never a
traceback: unknown symbol, ragged row (wrong number of columns), wrong number of rows, a number that is not ASCII
digits or is out of range, a pin name that is not a plain identifier, a pin given twice, a contact on nothing (`x`
with no diffusion beside it, `o` with no poly), a pin off the site grid (even column) or not on li1, a device or
contact in an edge column, builds with different pins. The column points at the word or symbol at fault. A file
that cannot be read gives `file:0:0: cannot read ...`. Check files with `ulvbootlabs check-stick FILE...`.
