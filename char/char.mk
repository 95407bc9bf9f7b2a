# ==============================================================================
# char.mk : extraction, characterisation, Liberty and Verilog
# ==============================================================================

CHAR_TABLES   := cells/model
CHAR_LAYOUTS  ?= cells/$(LIBRARY)
CHAR_RESULTS  := $(BUILD)/char
CHAR_OUT      := $(BUILD)/lib/$(LIBRARY)
CHAR_LIBS     := $(CORNERS:%=$(CHAR_OUT)/furow_$(LIBRARY)__%.lib)
CHAR_TYPICAL  := $(CHAR_OUT)/furow_$(LIBRARY)__$(firstword $(filter tt_%,$(CORNERS))).lib
CHAR_VERILOG  := $(CHAR_OUT)/furow_$(LIBRARY).v
CHAR_CONFIG   := signoff/$(LIBRARY).toml
CHAR_COMMON   := char/common.tcl char/model.tcl

# Each run is CELL/PIN, or CELL/leakage; cells without inputs have none.
CHAR_RUNS := $(shell tclsh char/runs.tcl $(CHAR_TABLES) $(CELLS))

.PHONY: char

all: char

char: $(CHAR_LIBS) $(CHAR_VERILOG)

# ---- extracted netlists -----------------------------------------------------
$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds cells/cdl/%.cdl
	@echo "extract $*"
	@signoff extract $(CHAR_CONFIG) $*

# ---- ngspice runs -----------------------------------------------------------
# One rule for each cell, corner and run, so make -j spreads the decks.
define char_run
$(CHAR_RESULTS)/$(1)/$(2)/$(3)/result: $(BUILD)/extracted/$(1).spice $(CHAR_TABLES)/$(1).table \
                                       char/characterise.tcl $(CHAR_COMMON)
	@echo "char   $(1) $(2) $(3)"
	@tclsh char/characterise.tcl -cell $(1) -corner $(2) -pin $(3) -netlist $$< -out $$(@D)
endef

$(foreach corner,$(CORNERS),$(foreach run,$(CHAR_RUNS),\
    $(eval $(call char_run,$(firstword $(subst /, ,$(run))),$(corner),$(lastword $(subst /, ,$(run)))))))

# ---- Liberty ----------------------------------------------------------------
define char_liberty
$(CHAR_OUT)/furow_$(LIBRARY)__$(1).lib: $(foreach run,$(CHAR_RUNS),$(CHAR_RESULTS)/$(firstword $(subst /, ,$(run)))/$(1)/$(lastword $(subst /, ,$(run)))/result) \
        $(CELLS:%=$(CHAR_TABLES)/%.table) $(CELLS:%=$(CHAR_LAYOUTS)/%.mag) tech/$(LIBRARY).tcl \
        char/liberty.tcl $(CHAR_COMMON)
	@echo "liberty $(1)"
	@tclsh char/liberty.tcl -corner $(1) -cells "$(CELLS)" \
	    -results $(CHAR_RESULTS) -layouts $(CHAR_LAYOUTS) -template tech/$(LIBRARY).tcl -out $$@
endef

$(foreach corner,$(CORNERS),$(eval $(call char_liberty,$(corner))))

# ---- Verilog ----------------------------------------------------------------
$(CHAR_VERILOG): $(CHAR_TYPICAL) $(CELLS:%=$(CHAR_TABLES)/%.table) char/verilog.tcl harness/liberty.tcl $(CHAR_COMMON)
	@echo "verilog"
	@tclsh char/verilog.tcl -cells "$(CELLS)" -liberty $< -out $@

# ---- extraction alone -------------------------------------------------------
.PHONY: extracted

extracted: $(CELLS:%=$(BUILD)/extracted/%.spice)
