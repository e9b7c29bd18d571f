export CASES := $(abspath $(dir $(DESIGN_CONFIG)))

export PLATFORM = sky130hd
export DESIGN_NAME = $(KIND)_ring
export DESIGN_NICKNAME = $(KIND)

# netlist placed as written, yosys only copies it
export VERILOG_FILES = $(CASES)/$(KIND).v
export SYNTH_NETLIST_FILES = $(CASES)/$(KIND).v
export SDC_FILE = $(CASES)/ring.sdc

export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.6

export PDN_TCL = $(CASES)/pdn.tcl
export PRE_FLOORPLAN_TCL = $(CASES)/keep.tcl
export PWR_NETS_VOLTAGES = VPWR 1.8
export GND_NETS_VOLTAGES = VGND 0.0

# no optimisation may touch the ring
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR = 1
export SKIP_LAST_GASP = 1
export SKIP_GATE_CLONING = 1
export SKIP_PIN_SWAP = 1
export SKIP_VT_SWAP = 1
export SKIP_REPORT_METRICS = 1
