# Schematic pictures for the documents (committed; regenerate with make schematic-plots).
# Needs xschem, rsvg-convert (librsvg2-bin) and pngquant.
SCHEMATICS := outsar_comparator outsar_bootstrap outsar_dac_driver outsar_cdac

# Picture width in pixels, then the drawing area x1 y1 x2 y2
VIEW_outsar_comparator := 1800 40 -380 2860 900
VIEW_outsar_bootstrap  := 1800 -40 -360 2320 1000
VIEW_outsar_dac_driver := 2000 -80 -320 3420 600
VIEW_outsar_cdac       := 1800 -100 -360 2160 820

.PHONY: schematic-plots
schematic-plots: $(SCHEMATICS:%=doc/plots/%_schematic.png)

# W/L and nf (layer 13) are left out of the picture: the notes beside the devices give the sizes,
# and those texts sit under the bulk labels.
doc/plots/%_schematic.png: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/schematic $(HOME)/.xschem
	@test -n "$(VIEW_$*)" || { echo "no VIEW_$* in xschem/Makefile.inc"; exit 1; }
	set -- $(VIEW_$*); h=$$(( $$1 * ($$5 - $$3) / ($$4 - $$2) )); rm -f build/schematic/$*.svg; \
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set dark_colorscheme 0; set enable_layer(13) 0' \
	  --command "xschem print svg $(CURDIR)/build/schematic/$*.svg $$1 $$h $$2 $$3 $$4 $$5; exit" \
	  xschem/$*.sch > build/schematic/$*.log 2>&1; \
	test -s build/schematic/$*.svg || { cat build/schematic/$*.log; echo "xschem wrote no picture of $*"; exit 1; }
	rsvg-convert -b white build/schematic/$*.svg -o build/schematic/$*.png
	pngquant --force --output $@ 16 build/schematic/$*.png
