# Ring floorplan and wire loads

The ring is not drawn yet. Its cw_* capacitors were first guesses of 1 to 5 fF. The redesigned ring in `cells/ring.spice` takes them from the sketch below, so that its schematic carries the wiring a drawn ring will have. A drawn ring is expected to run at 0.45 to 0.8 of a bare schematic. Most of that loss is wire load on the three stage nodes, which the schematic now includes.

## Sketch

Three stage columns side by side. Each band bank sits under its stage, with the starving mirror and the ten band-bit inverters in a fourth column at the left end. Sizes are in µm. The MIM arrays are met3/capm/met4, and the devices and local wiring are li1/met1/met2.

```
 y
 36 +----------+-------------+-------------+-------------+
    | mirror   | restart     | stage s     | stage r     |   nwell: lvt headers (8 fingers,
    | Mpin     | gate g      | hs: header  | hr: header  |   5.5 um), then the switches, then
    | Mpleg    | hg: header  | Mps/Mns     | Mpr/Mnr     |   the footers (4 fingers, 2.75 um)
    | Mnleg    | NAND, fg    | fs: footer  | fr: footer  |
 20 +----------+-------------+-------------+-------------+   <- switch row of each bank
    | band     | bank g      | bank s      | bank r      |   5 lvt switches and 5 pulldowns
    | inverters| 31 MIM units| 31 MIM units| 31 MIM units|   in a row; 6 x 6 units of
    | x10      | 6 x 6 grid  | 6 x 6 grid  | 6 x 6 grid  |   1.75 um at a 2.6 um pitch
  0 +----------+-------------+-------------+-------------+
    0          12            28            44            60  x
```

ictl and nbias run along the top and bottom of the stage row from the mirror. g leaves the restart gate to the right into stage s and down into bank g. s does the same into stage r and bank s. r runs back over stage s to the gate's two inputs, and down into bank r. The band lines are static and run along the bank row.

## Lengths and loads

Wire capacitance from the kit's extraction rules in `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech` (the `defaultareacap`, `defaultperimeter` and `defaultsidewall` lines, in aF):

- met1 at 0.14 µm wide over field: 25.78 aF/µm² × 0.14 µm + 2 × 40.57 aF/µm of fringe = 85 aF/µm to ground.
- met2 at 0.14 µm: 17.5 × 0.14 + 2 × 37.76 = 78 aF/µm.
- A neighbour at the minimum spacing of 0.14 µm adds 44 / (0.14 + 0.25) = 113 aF/µm on met1 (50 / (0.14 + 0.3) = 114 aF/µm on met2).

A ring net in a dense cell has about one neighbour at minimum spacing along its length, so every net is taken at 0.2 fF/µm (85 to ground plus 113 to the neighbour, which is a rail or a slow net as often as not). That is about 2.4 times the isolated figure.

| net | route | length (µm) | layer | load (fF) | was (fF) |
|---|---|---|---|---|---|
| g | gate output to stage s inputs (16), down to the bank's switch row (9), along the 5 switch drains (10) | 35 | met1, met2 | 7.0 | 3 |
| s | stage s output to stage r inputs (16), down to the bank (9), along the switches (10) | 35 | met1, met2 | 7.0 | 2 |
| r | stage r output back over two stages to the gate's inputs (32), down to the bank (9), along the switches (10) | 51 | met2, met1 | 10.2 | 3 |
| ictl | mirror to three header gate straps (46 + 3 × 5) | 61 | met2 | 12.2 | 5 |
| nbias | mirror leg to three footer gate straps (46 + 3 × 5) | 61 | met2 | 12.2 | 5 |
| hg, hs, hr | header drain strap to the switch sources | 6 | met1 | 1.2 each | 1 |
| fg, fs, fr | footer drain strap to the switch sources | 6 | met1 | 1.2 each | 1 |

The routes from g and r out to the buffer, prescaler, counter, detector and restart logic are outside the ring and stay in the benches (`cw_g`, `cw_r` and the next-stage loads in `benches/common.py`).

## What the layout must keep

- Each MIM's met3 bottom plate is on vss and its capm top plate on the switched node. The bottom plate's own capacitance to the substrate (12.37 aF/µm² and 40.99 aF/µm in the same file) is then between two grounds. It does not load the ring. The top plate reaches the switch through via3 and met4.
- The headers and footers are drawn with an even number of fingers, so every drain stripe is shared by two fingers. Their ad and pd in the schematic are those of the fingered device (half the unfingered drain). The internal nodes h and f dump their charge into the stage node at every edge, which sets how much of the delay the DAC controls (doc/notes/ring-speed-margin.md).
- The switch row sits at the top edge of each bank, against the stage, so g, s and r do not cross the MIM array.
