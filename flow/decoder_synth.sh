# =============================================================================================
# decoder_synth.sh: decoder's synthesis view with sel buffers, and its routed block
# =============================================================================================

# Sourced by decoder_flow.sh, which synthesises the buffered view in the stock flow, and by
# decoder_timing.sh and decoder_power.sh, which read the routed block, from the project's root.
# The flow's read_slang defines SYNTHESIS, which selects the kit's clock gate cell in
# rtl/txdac_decoder.sv.

STDCELL=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
SYNTH_LIB=$STDCELL/lib/sg13g2_stdcell_typ_1p20V_25C.lib

PERIOD_NS=2.0
SEL_BUFFER=${SEL_BUFFER:-sg13g2_buf_2}     # drives the wire to the latch row
# The floorplan's longest sel line is 19 um, 2.2 fF (txdac/floorplan.py). The latch's sel pin
# drives 1.9 um of gate (spice/txdac_latch.sp: its input inverter and one write device), 3.3 fF
# at the kit's sg13g2_inv_1 input capacitance per um of gate (3.27 fF for 1.86 um, the top of
# its range in the typical Liberty). No clocked device sits on sel.
SEL_LOAD_PF=${SEL_LOAD_PF:-0.0055}

# abc hangs where TMPDIR is long or TERM is unset
export TMPDIR=/tmp
export TERM=${TERM:-xterm}

# buffered_view WORK: writes WORK/txdac_decoder_buffered.sv, which the flow synthesises
buffered_view() {
  local work=$1
  mkdir -p "$work"

  cat > "$work/txdac_decoder_buffered.sv" <<EOF
// Power and timing view: the decoder with one ${SEL_BUFFER} on each select bit.
module txdac_decoder_buffered (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [7:0]  din,
  output logic [64:0] sel
);
  logic [64:0] sel_register;

  txdac_decoder decoder (.clk(clk), .rst_n(rst_n), .din(din), .sel(sel_register));

  for (genvar index = 0; index < 65; index++) begin : sel_buffer
    ${SEL_BUFFER} buffer (.A(sel_register[index]), .X(sel[index]));
  end
endmodule
EOF
}

# routed_block FLOW: sets RESULTS to the routed decoder under FLOW; fails where the flow has
# not run
routed_block() {
  RESULTS=$1/results/ihp-sg13g2/txdac_decoder/base
  local file
  for file in 6_final.v 6_final.spef; do
    test -f "$RESULTS/$file" || { echo "error: $RESULTS/$file is missing; run make flow"; exit 1; }
  done
}

# routed_design LIBERTY: OpenSTA lines that load the routed block with its extracted wires
routed_design() {
  cat <<EOF
read_liberty $1
read_verilog $RESULTS/6_final.v
link_design txdac_decoder_buffered
read_spef $RESULTS/6_final.spef
EOF
}
