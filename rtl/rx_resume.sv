// Fast-resume port

module rx_resume #(
  parameter int FRACTION = 12,
  parameter int KP_HIGH  = 4,
  parameter int KI_HIGH  = 4
) (
  input  logic                clk2g,
  input  logic                rst_n,
  input  logic                resume,
  input  logic [4:0]          preset_band,
  input  logic [7+FRACTION:0] preset_fine,
  input  logic [39:0]         preset_trims,
  input  logic [5:0]          preset_eqos,
  input  logic [3:0]          preset_boost,
  input  logic [3:0]          preset_kp,
  input  logic [3:0]          preset_ki,
  input  logic [3:0]          config_boost,
  input  logic [3:0]          config_kp,
  input  logic [3:0]          config_ki,
  input  logic [7:0]          loop_fine,
  input  logic                retrain,
  output logic                sampled,
  output logic                resumed,
  output logic                track,
  output logic [7+FRACTION:0] start,
  output logic [3:0]          kp,
  output logic [3:0]          ki,
  output logic [4:0]          band,
  output logic [7:0]          fine,
  output logic [39:0]         trims,
  output logic [5:0]          eqos,
  output logic [3:0]          boost
);

  logic        armed;
  logic [4:0]  band_held;
  logic [39:0] trims_held;
  logic [5:0]  eqos_held;
  logic [3:0]  boost_held;

  // Hold the gains inside the range that the loop study shows stable
  localparam logic [3:0] KP_LOW = 4'd1;

  logic [3:0] strap_kp, strap_ki;

  assign strap_kp = (preset_kp < KP_LOW) ? KP_LOW : ((preset_kp > 4'(KP_HIGH)) ? 4'(KP_HIGH) : preset_kp);
  assign strap_ki = (preset_ki > 4'(KI_HIGH)) ? 4'(KI_HIGH) : preset_ki;

  // Sample the straps, or the configuration for training, on the first cycle out of reset
  // Tracking starts two cycles later, once the loop has loaded the preset
  // integrator and its output register holds the preset code.
  always_ff @(posedge clk2g or negedge rst_n) begin
    if (!rst_n) begin
      sampled    <= 1'b0;
      resumed    <= 1'b0;
      armed      <= 1'b0;
      track      <= 1'b0;
      band_held  <= '0;
      start      <= '0;
      trims_held <= '0;
      eqos_held  <= '0;
      boost_held <= '0;
      kp         <= '0;
      ki         <= '0;
    end else if (retrain) begin
      resumed <= 1'b0;
      armed   <= 1'b0;
      track   <= 1'b0;
    end else begin
      sampled <= 1'b1;
      armed   <= sampled && resumed;
      track   <= armed;
      if (!sampled) begin
        resumed <= resume;
        if (resume) begin
          band_held  <= preset_band;
          start      <= preset_fine;
          trims_held <= preset_trims;
          eqos_held  <= preset_eqos;
          boost_held <= preset_boost;
          kp         <= strap_kp;
          ki         <= strap_ki;
        end else begin
          boost_held <= config_boost;
          kp         <= config_kp;
          ki         <= config_ki;
        end
      end
    end
  end

  // Show the presets through reset until the registers hold them
  logic show_preset;

  assign show_preset = resume && !sampled;

  logic [7:0] start_code, preset_code;

  assign start_code  = start[7+FRACTION:FRACTION];
  assign preset_code = preset_fine[7+FRACTION:FRACTION];

  assign band  = sampled ? band_held  : (show_preset ? preset_band  : '0);
  assign trims = sampled ? trims_held : (show_preset ? preset_trims : '0);
  assign eqos  = sampled ? eqos_held  : (show_preset ? preset_eqos  : '0);
  assign boost = sampled ? boost_held : (show_preset ? preset_boost : '0);
  assign fine  = track   ? loop_fine  :
                 sampled ? start_code : (show_preset ? preset_code : '0);

endmodule
