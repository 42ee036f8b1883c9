# Encoder on sky130hd, run by flow/encoder_flow.sh from the project's root
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
CELL_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = encoder
export DESIGN_NICKNAME = encoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/encoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# Timing corners
# ss_cold is ss, 1.62 V, -20 C. At 1.60 V the kit's ss cells are slower cold than hot on most arcs
# (clock-to-Q, clock buffers, rising edges), and the 20 mV lower supply outweighs the hotter
# falling edges, so ss_n40C_1v60 bounds it.
# ff_hot is ff, 1.98 V, 85 C. No ff file lies above 1.95 V. ff_100C_1v95 is faster on rising
# edges and within about 1 ps on falling ones (30 mV and 15 C apart), well inside the 5% early derate.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05

# Floorplan
# The die is set rather than derived from utilisation, because two met4 and met5 straps
# of the stock grid (27 um pitch) must fit.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

export OR_SEED = 1
export NUM_CORES ?= 2

# Synthesis
# ABC maps on the typical Liberty, where cells with three or four devices in series and the XOR
# gates look cheap, but at ss_n40C_1v60 each of them took 0.45 to 1.4 ns on the vote-to-Gray path
# (or4_1 1.4 ns, maj3_1 0.9 ns, a311oi_1 0.45 ns). They are left out, so the path is built from
# two-high stacks.
export DONT_USE_CELLS += \
  sky130_fd_sc_hd__a211oi_* sky130_fd_sc_hd__o211ai_* sky130_fd_sc_hd__a2111oi_* sky130_fd_sc_hd__o2111ai_* \
  sky130_fd_sc_hd__a311oi_* sky130_fd_sc_hd__a311o_* sky130_fd_sc_hd__o311ai_* sky130_fd_sc_hd__o311a_* \
  sky130_fd_sc_hd__nor3_* sky130_fd_sc_hd__nor4_* sky130_fd_sc_hd__or3_* sky130_fd_sc_hd__or3b_* \
  sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_* sky130_fd_sc_hd__or4bb_* \
  sky130_fd_sc_hd__and4_* sky130_fd_sc_hd__and4b_* sky130_fd_sc_hd__and4bb_* \
  sky130_fd_sc_hd__nand4_* sky130_fd_sc_hd__nand4b_* sky130_fd_sc_hd__nand4bb_* sky130_fd_sc_hd__maj3_* \
  sky130_fd_sc_hd__xnor2_* sky130_fd_sc_hd__xor2_* sky130_fd_sc_hd__xnor3_* sky130_fd_sc_hd__xor3_*
