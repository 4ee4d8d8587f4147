// ----------------------------------------------------------------------
// logic_tb.sv  band select against the model at three corners
// ----------------------------------------------------------------------

`timescale 1ns/1ps

module logic_tb;

  `include "rostank_band_table.svh"

  localparam int  CHANNELS      = 27;
  localparam int  LAST_CODE     = 11;
  localparam real VTUNE_LOW     = 0.2;
  localparam real VTUNE_HIGH    = 1.2;
  localparam real VTUNE_CENTRE  = 0.7;
  localparam real VTUNE_LSB     = 0.005;
  localparam real TOLERANCE_PCT = 0.1;
  localparam int  BISECTIONS    = 40;
  localparam int  CORNERS       = 3;

  // ------------------------------------------------------------------
  // Band select and model
  // ------------------------------------------------------------------

  logic              clk = 1'b0;
  logic              rst_n = 1'b0;
  logic [4:0]        channel = '0;
  logic              load = 1'b0;
  logic [1:0]        band = '0;
  logic signed [4:0] offset = '0;
  logic [3:0]        code;
  logic [7:0]        vtune_target;
  logic              valid;
  logic              unreachable;

  rostank_band_select dut (
    .clk, .rst_n, .channel, .load, .band, .offset,
    .code, .vtune_target, .valid, .unreachable
  );

  // one model for each corner, at the corner's supply and temperature,
  // each loaded once with its own table
  logic [3:0] probe_code = '0;
  real        probe_vtune = 0.7;
  real        frequency_tt;
  real        frequency_ss_cold;
  real        frequency_ff_hot;

  rostank_model model_tt (
    .code(probe_code), .vtune(probe_vtune), .vdd(1.8), .temp(27.0), .frequency(frequency_tt)
  );
  rostank_model model_ss_cold (
    .code(probe_code), .vtune(probe_vtune), .vdd(1.71), .temp(-40.0), .frequency(frequency_ss_cold)
  );
  rostank_model model_ff_hot (
    .code(probe_code), .vtune(probe_vtune), .vdd(1.98), .temp(85.0), .frequency(frequency_ff_hot)
  );

  always #5 clk = ~clk;

  int failures = 0;
  int corner = 0;
  int band_offsets [3];
  int calibrated [3];

  // ------------------------------------------------------------------
  // Corners, bands and clamp passes
  // ------------------------------------------------------------------

  string corner_name [CORNERS] = '{"tt", "ss_cold", "ff_hot"};

  // middle channel of each band, where calibration measures
  int band_middle [3] = '{0, 5, 18};

  // offsets of the clamp passes, both ends of the signed range included
  int clamp_offsets [6] = '{-16, -9, -1, 1, 9, 15};

  // ------------------------------------------------------------------
  // Channel plan
  // ------------------------------------------------------------------

  function automatic real channel_hz(input int k);
    if (k == 0)
      return 4.0 * 868.3e6;
    else if (k <= 10)
      return 4.0 * (906.0 + 2.0 * (k - 1)) * 1e6;
    else
      return 2.0 * (2405.0 + 5.0 * (k - 11)) * 1e6;
  endfunction

  function automatic int band_of(input int k);
    if (k == 0)
      return 0;
    else if (k <= 10)
      return 1;
    else
      return 2;
  endfunction

  // ------------------------------------------------------------------
  // Model probes
  // ------------------------------------------------------------------

  // frequency of the model of the present corner
  task automatic model_at(input int setting, input real vtune, output real frequency);
    probe_code  = setting[3:0];
    probe_vtune = vtune;
    #1;
    case (corner)
      0:       frequency = frequency_tt;
      1:       frequency = frequency_ss_cold;
      default: frequency = frequency_ff_hot;
    endcase
  endtask

  // tuning voltage that puts setting on target_hz, or -1 where 0.2 to 1.2 V
  // does not reach it; a model whose frequency does not rise with vtune
  // stops the run, because bisection would then pass it
  task automatic tuning_voltage(input int setting, input real target_hz, output real vtune);
    real low, high, middle, low_hz, high_hz, frequency;
    model_at(setting, VTUNE_LOW, low_hz);
    model_at(setting, VTUNE_HIGH, high_hz);
    if (!(low_hz > 0.0) || !(high_hz > low_hz))
      $fatal(1, "the %s model gives %g Hz at 0.2 V and %g Hz at 1.2 V with code %0d",
             corner_name[corner], low_hz, high_hz, setting);
    if (target_hz < low_hz || target_hz > high_hz) begin
      vtune = -1.0;
      return;
    end
    low  = VTUNE_LOW;
    high = VTUNE_HIGH;
    repeat (BISECTIONS) begin
      middle = 0.5 * (low + high);
      model_at(setting, middle, frequency);
      if (frequency < target_hz)
        low = middle;
      else
        high = middle;
    end
    vtune = 0.5 * (low + high);
  endtask

  // ------------------------------------------------------------------
  // Band select stimulus
  // ------------------------------------------------------------------

  task automatic load_offset(input int which, input int value);
    @(negedge clk);
    load   = 1'b1;
    band   = which[1:0];
    offset = value[4:0];
    @(negedge clk);
    load   = 1'b0;
  endtask

  task automatic load_offsets(input int band0, input int band1, input int band2);
    load_offset(0, band0);
    load_offset(1, band1);
    load_offset(2, band2);
    band_offsets = '{band0, band1, band2};
  endtask

  task automatic select(input int k);
    @(negedge clk);
    channel = k[4:0];
    @(posedge clk);
    #1;
  endtask

  task automatic fail(input string corner, input int k, input string what);
    failures++;
    $display("FAIL %s channel %0d: %s (code %0d, valid %b, unreachable %b)",
             corner, k, what, code, valid, unreachable);
  endtask

  // ------------------------------------------------------------------
  // Checks of one pass over the 32 channel numbers
  // ------------------------------------------------------------------

  // reach: the model must place each reachable channel within 0.2 to 1.2 V;
  // target: vtune_target must land within TOLERANCE_PCT of the channel
  task automatic check_channels(input string corner, input bit reach, input bit target);
    int  table_code, shifted, expected_code;
    bit  expected_clamp;
    real target_hz, vtune, frequency, error_pct;
    for (int k = 0; k < 32; k++) begin
      select(k);
      if (k >= CHANNELS) begin
        if (valid !== 1'b0 || unreachable !== 1'b0)
          fail(corner, k, "not a channel, yet valid or unreachable is set");
        continue;
      end
      if (valid !== 1'b1) begin
        fail(corner, k, "valid is not set");
        continue;
      end
      table_code     = band_entry(k[4:0]) >> 8;
      shifted        = table_code + band_offsets[band_of(k)];
      expected_clamp = shifted < 0 || shifted > LAST_CODE;
      expected_code  = shifted < 0 ? 0 : (shifted > LAST_CODE ? LAST_CODE : shifted);
      if (code !== expected_code[3:0])
        fail(corner, k, $sformatf("code differs from the clamped %0d", expected_code));
      if (unreachable !== expected_clamp)
        fail(corner, k, $sformatf("unreachable differs from the clamp flag %b", expected_clamp));
      if (!reach || expected_clamp || code !== expected_code[3:0])
        continue;

      target_hz = channel_hz(k);
      tuning_voltage(code, target_hz, vtune);
      if (vtune < 0.0) begin
        fail(corner, k, $sformatf("the model cannot reach %.1f MHz with this code", target_hz / 1e6));
        continue;
      end
      $display("channel %s %0d %.1f %0d %.3f", corner, k, target_hz / 1e6, code, vtune);

      if (target) begin
        model_at(code, VTUNE_LSB * vtune_target, frequency);
        error_pct = 100.0 * (frequency - target_hz) / target_hz;
        if (error_pct > TOLERANCE_PCT || error_pct < -TOLERANCE_PCT)
          fail(corner, k, $sformatf("vtune_target %0d gives %.1f MHz, %.3f %% off",
                                    vtune_target, frequency / 1e6, error_pct));
      end
    end
  endtask

  // ------------------------------------------------------------------
  // Frequency calibration
  // ------------------------------------------------------------------

  // Per band, the offset with which every channel of the band is reached,
  // and of those the one that places the middle channel closest to 0.7 V.
  // A calibration of the middle channel alone left the lowest channels of
  // the 2.4 GHz band a code too low at ff_hot.
  task automatic calibrate(input string corner);
    int  best_offset, table_code, setting;
    real vtune, best_vtune;
    bit  found, covers;
    for (int which = 0; which < 3; which++) begin
      found       = 1'b0;
      best_offset = 0;
      best_vtune  = 0.0;
      table_code  = band_entry(band_middle[which][4:0]) >> 8;
      for (int trial = -LAST_CODE; trial <= LAST_CODE; trial++) begin
        covers = 1'b1;
        for (int k = 0; k < CHANNELS; k++) begin
          if (band_of(k) != which || !covers)
            continue;
          setting = (band_entry(k[4:0]) >> 8) + trial;
          if (setting < 0 || setting > LAST_CODE) begin
            covers = 1'b0;
            continue;
          end
          tuning_voltage(setting, channel_hz(k), vtune);
          if (vtune < 0.0)
            covers = 1'b0;
        end
        if (!covers)
          continue;
        tuning_voltage(table_code + trial, channel_hz(band_middle[which]), vtune);
        if (!found || (vtune - VTUNE_CENTRE) ** 2 < (best_vtune - VTUNE_CENTRE) ** 2) begin
          found       = 1'b1;
          best_offset = trial;
          best_vtune  = vtune;
        end
      end
      if (!found) begin
        failures++;
        $display("FAIL %s band %0d: no offset reaches every channel of the band", corner, which);
        calibrated[which] = 0;
      end else begin
        calibrated[which] = best_offset;
      end
      $display("calibration %s band %0d code %0d vtune %.3f offset %0d",
               corner, which, table_code + calibrated[which], best_vtune, calibrated[which]);
    end
  endtask

  // ------------------------------------------------------------------
  // Coefficient tables
  // ------------------------------------------------------------------

  // a missing table stops the run, so that no pass is skipped in silence
  function automatic string table_of(input int which);
    string path;
    int    handle;
    path   = {"model/coefficients/rostank_", corner_name[which], ".coef"};
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "coefficient table %s is missing", path);
    $fclose(handle);
    return path;
  endfunction

  // ------------------------------------------------------------------
  // Run
  // ------------------------------------------------------------------

  initial begin
    model_tt.load(table_of(0));
    model_ss_cold.load(table_of(1));
    model_ff_hot.load(table_of(2));

    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // table at tt with no offset
    corner = 0;
    load_offsets(0, 0, 0);
    check_channels("table", 1'b1, 1'b1);

    // calibrated offsets at each corner
    for (corner = 0; corner < CORNERS; corner++) begin
      calibrate(corner_name[corner]);
      load_offsets(calibrated[0], calibrated[1], calibrated[2]);
      check_channels(corner_name[corner], 1'b1, 1'b0);
    end

    // clamp at both ends
    foreach (clamp_offsets[index]) begin
      load_offsets(clamp_offsets[index], clamp_offsets[index], clamp_offsets[index]);
      check_channels("clamp", 1'b0, 1'b0);
    end

    // unequal offsets, so that a band mix-up shows
    load_offsets(3, -4, 7);
    check_channels("bands", 1'b0, 1'b0);

    // band 3 does not exist, so a load that names it must change nothing
    load_offset(3, -16);
    check_channels("band3", 1'b0, 1'b0);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
