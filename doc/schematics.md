# Leaf schematics

The four analog leaves are xschem schematics in `xschem/`, drawn with wires: signal flow runs left to right,
VDD (or VREFP) is the top rail and VSS (or VREFN) the bottom one, and matched devices are mirror images about a
vertical axis. Net labels are used for ports, for bulk ties to the rails and for a few long nets (CLK, CLKB,
SMP, SMPB, N7, NG1 and the bus bits). The reason for each size is a note above or below the device.

Each leaf also has a symbol, `xschem/CELL.sym`, so it can be placed in a parent schematic. Its pins are in
the order of the `.subckt` line. Note that xschem takes the port order of a netlisted schematic from the
symbol beside it, so a pin moved in the symbol reorders the subcircuit. The pictures below are made by
`make schematic-plots` (rule in `xschem/Makefile.inc`, which needs `rsvg-convert` from librsvg2-bin and
`pngquant`). They leave out the W/L and nf texts of the symbols because the notes give the sizes.

## outsar_comparator

![outsar_comparator](plots/outsar_comparator_schematic.png)

The first stage (MP1, MP2, MIP, MIN, MT1) is mirrored about its tail, and FN, FP run to the gates of MR1 and
MR2 at the outer edges of the second stage. Beside it are the cross-coupled latch (MLP1, MLP2, MLN1, MLN2)
under MT2, then the skewed inverters and the two NAND halves of the SR latch, mirrored about their crossed
OUTP and OUTN wires.

## outsar_bootstrap

![outsar_bootstrap](plots/outsar_bootstrap_schematic.png)

The boost loop is drawn around CB: M2 charges the top plate BT from VDD, M3 passes BT to the switch gate G,
and G drives M4, which puts the bottom plate BB on VIN. The SMP buffers and the X generator (M9, M8, M8P)
are on the left, and the switch MS, the hold pull-down of G (M7, M6, M6C, M6B) and the NAND that makes NG1
are on the right.

## outsar_dac_driver

![outsar_dac_driver](plots/outsar_dac_driver_schematic.png)

One row of eleven inverters between VREFP and VREFN, from bit 9 to bit 0 and then the shift unit. The notes
under each inverter give its load and sizes.

## outsar_cdac

![outsar_cdac](plots/outsar_cdac_schematic.png)

Two rows of capacitors hang from their top-plate wires, TOPP above and TOPN below. Each row starts with the
termination cell on VREFN, and the bottom plates carry the bit lines.

## Netlist check

The redraw changed no netlist. The netlists written from the schematics before the redraw were kept and
compared with the ones that `make netlists` writes now, with

```
netgen -batch lvs "old.spice CELL" "build/netlist/CELL.spice CELL" $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl out.txt
```

The netlists do not include the kit's device models, so netgen treats the devices as black boxes and checks
the connectivity and the device classes. The parameters were checked by comparing the text: every new
netlist is identical to the old one line for line, which also covers the `.subckt` line.

| cell | devices | nets | netgen, closing lines | `.subckt` line |
|---|---|---|---|---|
| outsar_comparator | 26 | 18 | Cell pin lists are equivalent. Device classes outsar_comparator and outsar_comparator are equivalent. Final result: Circuits match uniquely. | identical |
| outsar_bootstrap | 27 | 15 | Cell pin lists are equivalent. Device classes outsar_bootstrap and outsar_bootstrap are equivalent. Final result: Circuits match uniquely. | identical |
| outsar_dac_driver | 22 | 24 | Cell pin lists are equivalent. Device classes outsar_dac_driver and outsar_dac_driver are equivalent. Final result: Circuits match uniquely. | identical |
| outsar_cdac | 24 | 25 | Cell pin lists are equivalent. Device classes outsar_cdac and outsar_cdac are equivalent. Final result: Circuits match uniquely. | identical |
