YOSYS ?= yosys
IVERILOG ?= iverilog
NGSPICE ?= ngspice

SEQ_WAIT ?= 12
SEQ_SYN_DIR ?= build
SG13G2_STDCELL ?= $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SG13G2_LIBERTY ?= $(SG13G2_STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
SG13G2_CELL_VERILOG ?= $(SG13G2_STDCELL)/verilog/sg13g2_stdcell.v

# SYNTHESIS SCRIPT
# The clock gate stays a black box through read_slang and is mapped to fixed
# kit cells. The closing selections fail the run unless clk reaches exactly
# one cell, the A input of an AND2.
SEQ_YOSYS_SCRIPT = \
  read_liberty -lib $(SG13G2_LIBERTY); \
  read_slang rtl/drusk_seq.sv --top drusk_seq -G WAIT=$(SEQ_WAIT) \
    --blackboxed-module drusk_seq_clock_gate; \
  hierarchy -check -top drusk_seq; \
  techmap -map scripts/drusk_seq_clock_gate_map.v; \
  hierarchy -top drusk_seq; \
  synth -top drusk_seq -flatten; \
  dfflibmap -liberty $(SG13G2_LIBERTY); \
  opt; \
  abc -liberty $(SG13G2_LIBERTY); \
  hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
  opt_clean -purge; \
  check -assert; \
  select -assert-none t:$$*; \
  select -assert-count 1 w:clk %co1 c:* %i; \
  select -assert-count 1 w:clk %co1:+[A] t:sg13g2_and2_1 %i; \
  tee -o $(SEQ_SYN_DIR)/drusk_seq_syn.stat stat -liberty $(SG13G2_LIBERTY); \
  write_verilog -noattr -noexpr $(SEQ_SYN_DIR)/drusk_seq_syn.v

.PHONY: seq

seq: build/drusk_seq.vvp build/drusk_seq_syn.v build/drusk_seq.spice

build/drusk_seq.vvp: rtl/drusk_seq_cosim.sv rtl/drusk_seq.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s drusk_seq_cosim -P drusk_seq_cosim.WAIT=$(SEQ_WAIT) -o $@ $^

$(SEQ_SYN_DIR)/drusk_seq_syn.v: rtl/drusk_seq.sv scripts/drusk_seq_clock_gate_map.v
	@mkdir -p $(@D)
	$(YOSYS) -q -l $(SEQ_SYN_DIR)/drusk_seq_syn.log -p '$(SEQ_YOSYS_SCRIPT)'

# KIT-CELL SPICE
# write_spice orders each instance's pins as its cell module's ports. The
# kit's Verilog port lists follow its SPICE order without the supplies, for
# every cell but the clock gate sg13g2_slgcp_1, which the script refuses.
# VDDD and VSS are appended to each cell, and the wrapper puts them first on
# drusk_seq as the decks expect. add skips black boxes, so the cells are
# ordinary empty modules until it has run.
SEQ_SPICE_SCRIPT = \
  read_verilog -lib build/sg13g2_stdcell_ports.v; \
  read_verilog build/drusk_seq_syn.v; \
  rename drusk_seq drusk_seq_core; \
  read_verilog scripts/drusk_seq_spice_top.v; \
  hierarchy -check -top drusk_seq; \
  select -assert-none t:sg13g2_slgcp_*; \
  select -set cells =A:blackbox; \
  setattr -mod -unset blackbox @cells; \
  setattr -mod -set keep_hierarchy 1 @cells; \
  add -global_input VDDD 1; \
  add -global_input VSS 1; \
  flatten; \
  setattr -mod -set blackbox 1 @cells; \
  setattr -mod -unset top drusk_seq; \
  opt_clean -purge; \
  check -assert; \
  write_spice -neg VSS -pos VDDD build/drusk_seq.spice

build/sg13g2_stdcell_ports.v: $(SG13G2_CELL_VERILOG)
	@mkdir -p $(@D)
	grep -E '^\s*(module|input|output|inout|endmodule)\b' $< > $@

build/drusk_seq.spice: build/drusk_seq_syn.v build/sg13g2_stdcell_ports.v scripts/drusk_seq_spice_top.v
	$(YOSYS) -q -l build/drusk_seq_spice.log -p '$(SEQ_SPICE_SCRIPT)'

# SMOKE BENCHES
# ngspice runs from the repository root, where the decks find build/. A deck
# exits non-zero when an edge is missing or late.
SEQ_FIGURES = '^(t_|valid_after|idd_|FAIL|failures)'

.PHONY: seq-smoke seq-smoke-cosim seq-pd

seq-smoke-cosim: build/drusk_seq.vvp
	$(NGSPICE) -b bench/seq_smoke_cosim.sp > build/seq_smoke_cosim.log 2>&1; \
	  status=$$?; grep -E $(SEQ_FIGURES) build/seq_smoke_cosim.log; exit $$status

seq-smoke: seq-smoke-cosim build/drusk_seq.spice
	$(NGSPICE) -b bench/seq_smoke_cells.sp > build/seq_smoke_cells.log 2>&1; \
	  status=$$?; grep -E $(SEQ_FIGURES) build/seq_smoke_cells.log; exit $$status

seq-pd: build/drusk_seq.spice
	$(NGSPICE) -b bench/seq_pd_cells.sp > build/seq_pd_cells.log 2>&1; \
	  status=$$?; grep -E $(SEQ_FIGURES) build/seq_pd_cells.log; exit $$status
