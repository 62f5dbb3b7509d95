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

The 124 units of 5.15 um are placed in 16 columns of 8 rows. Each column belongs to one top net, and the columns run A+, A-, B+, B-, B-, B+, A-, A+ and then the same again, so each of the four top nets has four columns placed symmetrically about the array centre. Within a net, sampling and feedback units alternate along the column and from column to column. Each net has 32 places for its 31 units, and the spare place sits in the top row of the four leftmost columns.

| Layer | Use |
|---|---|
| TopMetal2 | one strip a column over the top plates, up to the top-plate buses |
| TopMetal1 | top-plate buses, dummy ring |
| Metal5 | bottom plates, two strips a column (sampling on the left, feedback on the right) |
| Metal4 | bottom-plate buses below the array |

A ring of dummy units surrounds the array, and the four spare places join it. Each dummy has its top plate tied to its bottom plate through a TopVia1 on an outward Metal5 tab, and the ring is tied to avss. LVS drops these shorted dummies.

The CMFB sense and refresh capacitors are single cap_cmim devices at the foot of the transistor columns. Their plates reach the trunks through Metal5 tabs and via stacks placed well clear of the MIM (MIM.i, and 1.17 um from the MIM contact for TopVia1).

## Results

From `signoff run signoff/core.toml`, with the extracted netlist (capacitance only) at each corner:

| Figure | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| differential phase margin, deg (at least 60) | 88.9 | 90.6 | 89.8 | 88.1 |

| Figure | Value |
|---|---|
| DRC errors (kit KLayout deck) | 0 |
| LVS | match |
| area | 89,544 um2 |
| extracted wiring capacitance | 1,477 fF |

## Planted fault

tests/faults/layout_feedback_strip_on_sampling_bus.patch drops every feedback-plate strip onto the row of the sampling-plate bus, so the feedback units join the sampling bus or float, and the feedback buses lose their units. LVS catches it.
