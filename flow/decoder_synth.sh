# =============================================================================================
# decoder_synth.sh: decoder synthesis with sel buffers, for power and timing
# =============================================================================================

# Sourced by decoder_power.sh and decoder_timing.sh from the project's root, so that both
# read one netlist built the same way.

STDCELL=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
SYNTH_LIB=$STDCELL/lib/sg13g2_stdcell_typ_1p20V_25C.lib

PERIOD_NS=2.0
SEL_BUFFER=${SEL_BUFFER:-sg13g2_buf_2}     # drives the wire to the latch row
# The floorplan's longest sel line is 19 um, 2.2 fF (txdac/floorplan.py). 30 fF bounds it with
# the latch input and keeps clock to sel and the power estimate on the safe side.
SEL_LOAD_PF=${SEL_LOAD_PF:-0.030}

# abc hangs where TMPDIR is long or TERM is unset
export TMPDIR=/tmp
export TERM=${TERM:-xterm}

# synthesise_decoder WORK: writes WORK/txdac_decoder_syn.v (top txdac_decoder_buffered)
synthesise_decoder() {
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

  cat > "$work/synth.ys" <<EOF
read_liberty -lib $SYNTH_LIB
read_slang -Irtl rtl/txdac_decoder.sv $work/txdac_decoder_buffered.sv --top txdac_decoder_buffered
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
