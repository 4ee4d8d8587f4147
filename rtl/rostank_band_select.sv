// ----------------------------------------------------------------------
// rostank_band_select.sv  channel to bank code with calibrated offsets
// ----------------------------------------------------------------------

module rostank_band_select (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [4:0]        channel,
  input  logic              load,
  input  logic [1:0]        band,
  input  logic signed [4:0] offset,
  output logic [3:0]        code,
  output logic [7:0]        vtune_target,
  output logic              valid,
  output logic              unreachable
);

  `include "rostank_band_table.svh"

  localparam int                BANDS               = 3;
  localparam logic [1:0]        BAND_NONE           = 2'd3;
  localparam logic [4:0]        CHANNELS            = 5'd27;
  localparam logic [4:0]        BAND2_FIRST_CHANNEL = 5'd11;
  localparam logic [3:0]        LAST_CODE           = 4'd11;
  localparam logic signed [5:0] LAST_SHIFTED        = 6'sd11;

  // ------------------------------------------------------------------
  // Offset per band
  // ------------------------------------------------------------------

  logic signed [4:0] band_offset [BANDS];

  // band 3 does not exist, so a load that names it changes nothing
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int index = 0; index < BANDS; index++)
        band_offset[index] <= '0;
    end else if (load && band != BAND_NONE) begin
      band_offset[band] <= offset;
    end
  end

  // ------------------------------------------------------------------
  // Table lookup and clamp
  // ------------------------------------------------------------------

  logic [11:0]       entry;
  logic [1:0]        channel_band;
  logic signed [4:0] chosen_offset;
  logic signed [5:0] shifted;
  logic              below_range;
  logic              above_range;
  logic              clamped;
  logic [3:0]        next_code;
  logic              known;

  assign known = channel < CHANNELS;
  assign entry = band_entry(channel);

  always_comb begin
    if (channel == 5'd0)
      channel_band = 2'd0;
    else if (channel < BAND2_FIRST_CHANNEL)
      channel_band = 2'd1;
    else
      channel_band = 2'd2;
  end

  assign chosen_offset = band_offset[channel_band];
  assign shifted = $signed({2'b00, entry[11:8]}) + $signed({chosen_offset[4], chosen_offset});

  assign below_range = shifted < 0;
  assign above_range = shifted > LAST_SHIFTED;
  assign clamped     = below_range | above_range;
  assign next_code   = below_range ? 4'd0 : (above_range ? LAST_CODE : shifted[3:0]);

  // ------------------------------------------------------------------
  // Output registers
  // ------------------------------------------------------------------

  // channels 27 to 31 return the outputs to their reset values
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      code         <= '0;
      vtune_target <= '0;
      valid        <= 1'b0;
      unreachable  <= 1'b0;
    end else if (known) begin
      code         <= next_code;
      vtune_target <= entry[7:0];
      valid        <= 1'b1;
      unreachable  <= clamped;
    end else begin
      code         <= '0;
      vtune_target <= '0;
      valid        <= 1'b0;
      unreachable  <= 1'b0;
    end
  end

endmodule
