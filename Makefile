# ----------------------------------------------------------------------------------------------
# Makefile: zupitch set-up, cells, tests and sign-off
# ----------------------------------------------------------------------------------------------

VENV    ?= .venv
PYTHON   = $(VENV)/bin/python
STAMP    = $(VENV)/.installed
ZUPITCH  = PYTHONPATH=src $(PYTHON) -m zupitch.cli
CELLS    = zu_rmux_x1 zu_end zu_lat_x1 zu_inv_x1
CHAR     = zu_end zu_lat_x1 zu_rmux_x1 zu_inv_x1
GATES    = inv nand2 nor2 aoi21 aoi22 oai21 oai22
SWEEP    = 2k 3k 4k 6k 10k 20k 40k
BUILD    = build/cells
CORNERS  = tt ss

export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

.PHONY: setup cells lib views demo test pytest worked signoff pinaccess sweep compare latch-compare \
        inv-compare wcg-compare block block-control block-report blocksim clean

# ----------------------------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------------------------

setup: $(STAMP)

$(STAMP):
	@start=$$(date +%s); \
	  python3 -m venv $(VENV) && \
	  $(VENV)/bin/pip install --quiet --upgrade pip && \
	  $(VENV)/bin/pip install --quiet -e '.[test]' && touch $@; status=$$?; \
	  echo "time setup: $$(( $$(date +%s) - start )) s"; exit $$status

# ----------------------------------------------------------------------------------------------
# Cells and views
# ----------------------------------------------------------------------------------------------

# A cell is drawn again only when its recipe, the generator or the calibration changed
CELL_SOURCES = $(wildcard src/zupitch/*.py) klayout/zu_slice.rb $(wildcard tech/calib/*.toml)

$(BUILD)/%/.drawn: cells/%/recipe.toml $(CELL_SOURCES) | $(STAMP)
	@start=$$(date +%s); \
	  $(ZUPITCH) cell $* -o $(BUILD) > /dev/null || exit 1; touch $@; \
	  echo "time cell $*: $$(( $$(date +%s) - start )) s"

cells: $(foreach cell,$(CELLS),$(BUILD)/$(cell)/.drawn)
	@PYTHONPATH=src $(PYTHON) -m zupitch.scan $(foreach cell,$(CELLS),$(BUILD)/$(cell)/$(cell).gds)

# Extraction by the sign-off, then tables at both corners
lib: cells
	@start=$$(date +%s); \
	  signoff extract signoff/zupitch.toml $(CELLS) > build/extract.txt 2>&1 || { cat build/extract.txt; exit 1; }; \
	  $(ZUPITCH) char build --cells $$(echo $(CHAR) | tr ' ' ',') --corners $$(echo $(CORNERS) | tr ' ' ',') || exit 1; \
	  echo "time lib: $$(( $$(date +%s) - start )) s"

# Refresh the committed views from a fresh build
views: lib
	@mkdir -p lib && for corner in $(CORNERS); do \
	  cp build/lib/zupitch_$$corner.lib lib/zupitch_$$corner.lib && echo "wrote lib/zupitch_$$corner.lib"; \
	done
	@for cell in $(CELLS); do \
	  cp $(BUILD)/$$cell/$$cell.lef lef/$$cell.lef && echo "wrote lef/$$cell.lef"; \
	  for view in spice v; do \
	    if [ -f $(BUILD)/$$cell/$$cell.$$view ]; then \
	      cp $(BUILD)/$$cell/$$cell.$$view cells/$$cell/$$cell.$$view && echo "wrote cells/$$cell/$$cell.$$view"; \
	    fi; \
	  done; \
	done

# ----------------------------------------------------------------------------------------------
# Main job and tests
# ----------------------------------------------------------------------------------------------

demo: cells
	$(ZUPITCH) size '!(A*B+C)' --rn0 10k --rp0 20k --rstar 10k
	$(ZUPITCH) size '!(D+A*(B+C))' --r 2.42

# One pytest worker per core that the process may use
pytest: | $(STAMP)
	@start=$$(date +%s); \
	  PYTHONPATH=src $(PYTHON) -m pytest -q -n auto tests; status=$$?; \
	  echo "time pytest: $$(( $$(date +%s) - start )) s"; exit $$status

worked: | $(STAMP)
	PYTHONPATH=src $(PYTHON) -m pytest -q tests/test_sizing.py -k "resistance_example or network_m_for_every_device"

signoff: lib
	@start=$$(date +%s); \
	  signoff run signoff/zupitch.toml > build/signoff.txt 2>&1; status=$$?; \
	  cat build/signoff.txt; \
	  echo "time signoff: $$(( $$(date +%s) - start )) s"; exit $$status

# The router's pin access at every phase of sites and Metal2 tracks, gates unfolded and folded
PINACCESS = 20k 4k
pinaccess: cells
	@start=$$(date +%s); \
	  for rstar in $(PINACCESS); do \
	    for gate in $(GATES); do \
	      $(ZUPITCH) cell $$gate --rstar $$rstar -o build/pinaccess/$$rstar > /dev/null || exit 1; \
	    done; \
	    extra=""; [ $$rstar = $(firstword $(PINACCESS)) ] && extra="$(foreach cell,$(CELLS),$(BUILD)/$(cell))"; \
	    PYTHONPATH=src $(PYTHON) -m zupitch.pinaccess $(foreach gate,$(GATES),build/pinaccess/$$rstar/$(gate)) \
	      $$extra --out build/pinaccess/$$rstar.run > build/pinaccess/$$rstar.txt 2>&1; status=$$?; \
	    cat build/pinaccess/$$rstar.txt; [ $$status -eq 0 ] || exit 1; \
	  done; \
	  echo "time pinaccess: $$(( $$(date +%s) - start )) s"

test: pytest pinaccess blocksim signoff
	@echo "signoff/pending:"
	@grep -Ev '^\s*(#|$$)' signoff/pending
	@tail -n 1 build/signoff.txt

# Every gate of the generator at several R*, through the drawn checks, the scan and the widths
sweep: | $(STAMP)
	@for rstar in $(SWEEP); do \
	  for gate in $(GATES); do $(ZUPITCH) cell $$gate --rstar $$rstar -o build/sweep/$$rstar > /dev/null || exit 1; done; \
	  $(ZUPITCH) cell zu_end -o build/sweep/$$rstar > /dev/null || exit 1; \
	  signoff run signoff/sweep.toml -D rstar=$$rstar --only drc,lvs,lef,pex,abutment \
	    > build/sweep/$$rstar.txt 2>&1; status=$$?; \
	  tail -n 1 build/sweep/$$rstar.txt; [ $$status -eq 0 ] || exit 1; \
	  PYTHONPATH=src $(PYTHON) -m zupitch.scan build/sweep/$$rstar/*/*.gds > build/sweep/$$rstar.scan.txt || \
	    { cat build/sweep/$$rstar.scan.txt; exit 1; }; \
	done
	@PYTHONPATH=src $(PYTHON) -m zupitch.widths build/sweep --rstars $$(echo $(SWEEP) | tr ' ' ',') \
	  --rst build/sweep/widths.rst

# Worst paths of zu_rmux_x1 and sg13g2_a22oi_1, both extracted by the sign-off, at tt and ss
KIT_AOI22 = sg13g2_a22oi_1
compare: cells
	@mkdir -p build/compare
	@signoff extract signoff/zupitch.toml zu_rmux_x1 $(KIT_AOI22) > build/compare/extract.txt 2>&1 || \
	  { cat build/compare/extract.txt; exit 1; }
	@for corner in $(CORNERS); do \
	  for cell in zu_rmux_x1 $(KIT_AOI22); do \
	    stick=none; [ $$cell = zu_rmux_x1 ] && stick=$(BUILD)/$$cell/$$cell.stick.json; \
	    PYTHONPATH=src $(PYTHON) -m zupitch.worstpath $$cell --corner $$corner --function '!(A1*A2+B1*B2)' \
	      --netlist build/extracted/$$cell.spice --stick $$stick --run-dir build/compare/$$cell.$$corner \
	      > build/compare/$$cell.$$corner.txt || exit 1; \
	    echo "$$cell $$corner: $$(tr '\n' ' ' < build/compare/$$cell.$$corner.txt)"; \
	  done; \
	done
	@PYTHONPATH=src $(PYTHON) -m zupitch.compare zu_rmux_x1 $(KIT_AOI22) --corners $$(echo $(CORNERS) | tr ' ' ',')

# zu_lat_x1 beside sg13g2_dlhq_1, both extracted by the sign-off, at tt and ss, then from both Liberty files
KIT_LATCH = sg13g2_dlhq_1
latch-compare: cells
	@mkdir -p build/latch-compare
	@signoff extract signoff/zupitch.toml zu_lat_x1 $(KIT_LATCH) > build/latch-compare/extract.txt 2>&1 || \
	  { cat build/latch-compare/extract.txt; exit 1; }
	@for corner in $(CORNERS); do \
	  for cell in zu_lat_x1 $(KIT_LATCH); do \
	    out=build/latch-compare/$$cell.$$corner; \
	    PYTHONPATH=src $(PYTHON) -m zupitch.latchstatic $$cell --netlist build/extracted/$$cell.spice \
	      --corner $$corner > $$out.static.txt 2> /dev/null || { echo "latchstatic $$cell $$corner failed"; exit 1; }; \
	    PYTHONPATH=src $(PYTHON) -m zupitch.latchtime write-pulse --cell $$cell \
	      --netlist build/extracted/$$cell.spice --driver-netlist build/extracted/zu_lat_x1.spice \
	      --corner $$corner --run-dir $$out.write > $$out.write.txt 2> /dev/null || \
	      { echo "write pulse of $$cell $$corner failed, see $$out.write"; exit 1; }; \
	    echo "$$cell $$corner: $$(cat $$out.static.txt $$out.write.txt | tr '\n' ' ')"; \
	  done; \
	done
	@PYTHONPATH=src $(PYTHON) -m zupitch.compare --latch zu_lat_x1 $(KIT_LATCH) \
	  --corners $$(echo $(CORNERS) | tr ' ' ',') --rst doc/latch_liberty.rst

# Worst paths of zu_inv_x1 and sg13g2_inv_1, both extracted by the sign-off, at tt and ss, then both
# cells from the committed and the kit's Liberty files
KIT_INV = sg13g2_inv_1
inv-compare: cells
	@mkdir -p build/inv-compare
	@signoff extract signoff/zupitch.toml zu_inv_x1 $(KIT_INV) > build/inv-compare/extract.txt 2>&1 || \
	  { cat build/inv-compare/extract.txt; exit 1; }
	@for corner in $(CORNERS); do \
	  for cell in zu_inv_x1 $(KIT_INV); do \
	    stick=none; [ $$cell = zu_inv_x1 ] && stick=$(BUILD)/$$cell/$$cell.stick.json; \
	    PYTHONPATH=src $(PYTHON) -m zupitch.worstpath $$cell --corner $$corner --function '!A' \
	      --netlist build/extracted/$$cell.spice --stick $$stick --run-dir build/inv-compare/$$cell.$$corner \
	      > build/inv-compare/$$cell.$$corner.txt || exit 1; \
	    echo "$$cell $$corner: $$(tr '\n' ' ' < build/inv-compare/$$cell.$$corner.txt)"; \
	  done; \
	done
	@PYTHONPATH=src $(PYTHON) -m zupitch.compare --gate zu_inv_x1 $(KIT_INV) --lib-dir lib \
	  --corners $$(echo $(CORNERS) | tr ' ' ',') --rst doc/inv_liberty.rst

# zu_wcg_x1 beside sg13g2_lgcp_1, from the committed and the kit's Liberty files, at tt and ss
KIT_CLOCK_GATE = sg13g2_lgcp_1
wcg-compare:
	@PYTHONPATH=src $(PYTHON) -m zupitch.compare --clockgate zu_wcg_x1 $(KIT_CLOCK_GATE) --lib-dir lib \
	  --corners $$(echo $(CORNERS) | tr ' ' ',') --rst doc/wcg_liberty.rst

# ----------------------------------------------------------------------------------------------
# Routed block
# ----------------------------------------------------------------------------------------------

BLOCK_CELLS   = zu_rmux_x1 zu_lat_x1 zu_inv_x1 zu_end
BLOCK_CORES  ?= $(shell nproc)
BLOCK_RESULTS = results/ihp-sg13g2/zu_glue/base
BLOCK_FINAL   = 6_final.odb 6_final.gds 6_final.v

# The flow from RTL to final GDS, in WORK with the cells CELLS, the bypass mux MUX and the library
# cells DONT_USE left out of synthesis
define block_flow
	@start=$$(date +%s); rm -rf $(1) && mkdir -p $(1); \
	  spacing=$$(PYTHONPATH=src $(PYTHON) -m zupitch.template tap-spacing) || exit 1; \
	  cd $(1) && $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(1) BLOCK_ROOT=$(CURDIR) \
	    BLOCK_CELLS="$(2)" BLOCK_MUX=$(3) BLOCK_DONT_USE="$(4)" TAP_SPACING=$$spacing \
	    NUM_CORES=$(BLOCK_CORES) > flow.log 2>&1; status=$$?; \
	  cd $(CURDIR); echo "time $(notdir $(1)): $$(( $$(date +%s) - start )) s" | tee $(1)/time.txt; \
	  [ $$status -eq 0 ] || { tail -n 30 $(1)/flow.log; echo "flow failed, log $(1)/flow.log"; exit 1; }; \
	  for file in $(BLOCK_FINAL); do cp $(1)/$(BLOCK_RESULTS)/$$file $(1)/$$file || exit 1; done; \
	  echo "wrote $(1)/6_final.gds"; \
	  PYTHONPATH=src $(PYTHON) -m zupitch.blockreport $(1) --rst $(1)/report.rst
endef

block: cells
	$(call block_flow,build/block,$(BLOCK_CELLS),block/rtl/mux.v)

# The same block with the kit's AOI22 as the bypass mux, outside CI. Synthesis would map other AOI22
# logic to zu_rmux_x1, whose layout the control run does not carry.
block-control: cells
	$(call block_flow,build/block-control,zu_lat_x1 zu_inv_x1 zu_end,block/control/mux.v,zu_rmux_x1)

# Routing, area and cell figures of both runs for doc/block.rst
block-report:
	@PYTHONPATH=src $(PYTHON) -m zupitch.blockreport build/block build/block-control --rst doc/block_report.rst

# The glue against a behavioural array, as RTL and as the routed netlist
blocksim: block
	@start=$$(date +%s); \
	  PYTHONPATH=src $(PYTHON) -m zupitch.blocksim rtl --out build/blocksim/rtl || exit 1; \
	  PYTHONPATH=src $(PYTHON) -m zupitch.blocksim netlist build/block/6_final.v --out build/blocksim/routed || exit 1; \
	  echo "time blocksim: $$(( $$(date +%s) - start )) s"

clean:
	rm -rf build
