# =============================================================================================
# decoder_synth.sh: decoder synthesis with sel buffers, for power and timing
# =============================================================================================

# Sourced by decoder_power.sh, decoder_timing.sh and decoder_flow.sh from the project's root,
# so that all three read one view of the decoder. SYNTHESIS selects the kit's clock gate cell
# in rtl/txdac_decoder.sv, as ORFS's own read_slang does.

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

# buffered_view WORK: writes WORK/txdac_decoder_buffered.sv, read by this synthesis and the flow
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

# synthesise_decoder WORK: writes WORK/txdac_decoder_syn.v (top txdac_decoder_buffered)
synthesise_decoder() {
  local work=$1
  buffered_view "$work"

  cat > "$work/synth.ys" <<EOF
read_liberty -lib $SYNTH_LIB
read_slang -D SYNTHESIS -Irtl rtl/txdac_decoder.sv $work/txdac_decoder_buffered.sv --top txdac_decoder_buffered
synth -top txdac_decoder_buffered -flatten
dfflibmap -liberty $SYNTH_LIB
abc -liberty $SYNTH_LIB
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -assert
tee -o $work/cells.txt stat -liberty $SYNTH_LIB
write_verilog -noattr -noexpr $work/txdac_decoder_syn.v
EOF

  yosys -q -l "$work/yosys.log" "$work/synth.ys"
}
