# Drawn core

The cell `core` holds the OTA, its switched-capacitor CMFB and both MDAC capacitor arrays. It is drawn by scripts/layout/core.tcl in Magic from the kit's device generators, and `make layout` writes build/layout/core.gds. `make png` renders doc/core_layout.png from it. Every port of spice/core.spice is labelled in the top cell, and the script takes the port list from the schematic itself, so a port that is not drawn stops the build.

![core layout](core_layout.png)

## Transistors

The OTA and CMFB transistors stand in two columns on either side of a routing channel, with the p-side devices on the left and the n-side devices on the right, so both halves are wired alike. Each device is one generator instance with its own guard ring, which carries its bulk. The input pair and the fold sinks are split into two instances each and placed as cross-coupled quads (A on the upper left and lower right, B on the other two corners). The tail is split into two halves, one a side.

| Device | Instances | Fingers a instance | Finger width, length |
|---|---|---|---|
| tail | 2 | 4 | 20 um, 1 um |
| input pair, each side | 2 | 4 | 15 um, 0.8 um |
| fold sinks, each side | 2 | 4 | 20 um, 4 um |
| PMOS loads, PMOS and NMOS cascodes | 1 | 4 | as in spice/ota.spice |
| CMFB switches | 1 | 1 | as in spice/cmfb.spice |

Within a device the sources (even contacts) and drains (odd contacts) are joined by Metal2 bars, and the gate by the generator's Metal1 strip. Every terminal reaches the channel on its own Metal2 bar and lands on a vertical Metal3 trunk of its net. The bars of the right column sit 0.6 um below or above those of the left column, so no two bars of different nets meet where they cross the channel.

Every MOS uses the generator's default ring with gate contacts at both ends. A ring moved away from the device leaves a strip of thick-oxide marker narrower than 0.86 um (TGO.f), and a ring near a gate with no contact at that end breaks the pSD spacing rules.

## Capacitor arrays

The 124 units of 5.15 um are placed in 16 columns of 8 rows. Each column belongs to one top net, and the columns run A+, A-, B+, B-, B-, B+, A-, A+ and then the mirror image with P and N exchanged (A-, A+, B-, B+, B+, B-, A+, A-), so each of the four top nets has four columns with their centroid at the array centre. The whole array, strips included, is the mirror image of itself with P and N exchanged: the sampling plates of a column face away from the centre line and the feedback plates towards it, and the spare place of each net sits in the top row of columns 1, 3, 14 and 16 (A+, B+, B-, A-). So every coupling of a P net has an equal coupling of the N net to the mirrored net. Within a net, sampling and feedback units alternate along the column and from column to column. Each net has 32 places for its 31 units.

| Layer | Use |
|---|---|
| TopMetal2 | one strip a column over the top plates, up (array A) or down (array B) to the top-plate buses; fences |
| TopMetal1 | top-plate buses and their shields, dummy ring |
| Metal5 | bottom plates, two strips a column; fences |
| Metal4 | bottom-plate buses and their shields below the array |

Every bus row holds one P and N pair, in the order asb, afb, bsb, bfb for the bottom plates, and each pair lies between two avss shield rows, so no bus runs beside a bus of another pair. The top-plate buses of array A lie above the array, those of array B below the bottom-plate buses, so no top strip of one array crosses a top bus of the other. All buses and shields have the same length, centred on the array, and the P strip of each pair runs on across the N bus, so P and N strips cross the same rows. Where a column of A stands next to a column of B the pitch is 1 um wider, and an avss fence runs in the gap: a Metal5 strip down to the first shield row below and a TopMetal2 strip up to the first shield row above. The Metal4 shields join the ring tie through a Metal4 spine on the left, the TopMetal1 shields join the dummy ring through TopMetal1 spines.

| Coupling, fF | Before | Now |
|---|---|---|
| at_n–bt_p, at_p–bt_n | 23.8, 1.2 | 2.3, 2.3 |
| at_p–bt_p, at_n–bt_n | 1.2, 1.2 | under 0.1 |
| asb_n–bfb_p, asb_p–bfb_n | 15.4, 0.4 | 0.5, 0.5 |
| afb_n–bsb_p, afb_p–bsb_n | 14.9, 7.4 | 0.7, 0.7 |
| afb_n–bfb_p, afb_p–bfb_n | 9.2, 0.5 | 0.4, 0.4 |
| asb_n–bsb_p, asb_p–bsb_n | 8.2, 0.4 | 0.4, 0.4 |
| top net to the other array's bottom nets | up to 0.8, unmatched | up to 0.3, matched |
| wiring capacitance of at_p, at_n, bt_p, bt_n | 71, 82, 82, 63 | 88.7, 88.6, 86.8, 86.7 |

A ring of dummy units surrounds the array, and the four spare places join it. Each dummy has its top plate tied to its bottom plate through a TopVia1 on an outward Metal5 tab, and the ring is tied to avss. LVS drops these shorted dummies.

The CMFB sense and refresh capacitors are single cap_cmim devices at the foot of the transistor columns. Their plates reach the trunks through Metal5 tabs and via stacks placed well clear of the MIM (MIM.i, and 1.17 um from the MIM contact for TopVia1).

## Results

From `signoff run signoff/core.toml`, with the extracted netlist (capacitance only) at each corner:

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| differential phase margin, deg (at least 60) | 89.0 | 90.7 | 89.9 | 88.1 |

| Figure | Value |
|---|---|
| DRC errors (kit KLayout deck) | 0 |
| LVS | match |
| area | 91,011 um2 |
| extracted wiring capacitance | 1,644 fF |

## Planted fault

tests/faults/layout_feedback_strip_on_sampling_bus.patch drops every feedback-plate strip onto the row of the sampling-plate bus, so the feedback units join the sampling bus or float, and the feedback buses lose their units. LVS catches it.
