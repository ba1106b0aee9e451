// Host registers

module rx_regs #(
  parameter int KP_HIGH = 4,
  parameter int KI_HIGH = 4
) (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [31:0] pwdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic        clk2g,
  output logic [3:0]  config_boost,
  output logic [3:0]  config_kp,
  output logic [3:0]  config_ki,
  output logic        check_pattern,
  input  logic        running,
  input  logic [3:0]  boost_in_use,
  input  logic [3:0]  kp_in_use,
  input  logic [3:0]  ki_in_use,
  input  logic [3:0]  state,
  input  logic [3:0]  cause,
  input  logic        locked,
  input  logic [7:0]  losses,
  input  logic [4:0]  band,
  input  logic [7:0]  fine,
  input  logic [5:0]  eqos,
  input  logic [39:0] trims,
  input  logic [7:0]  trim_saturated,
  input  logic        eqos_saturated,
  input  logic [15:0] error_count,
  input  logic        synchronised,
  input  logic [7:0]  sync_losses
);

  localparam logic [7:0] CONFIG = 8'h00;
  localparam logic [7:0] STATUS = 8'h04;
  localparam logic [7:0] CODES  = 8'h08;
  localparam logic [7:0] TRIMS0 = 8'h0c;
  localparam logic [7:0] TRIMS1 = 8'h10;
  localparam logic [7:0] FLAGS  = 8'h14;
  localparam logic [7:0] ERRORS = 8'h18;
  localparam logic [7:0] CONTROL = 8'h1c;

  localparam logic [11:0] CONFIG_RESET = {4'd1, 4'd1, 4'd12};

  // Stable gains, from the loop study
  localparam logic [3:0] KP_LOW = 4'd1;

  // Gather the read-back fields
  localparam int SNAPSHOT_WIDTH = 12 + 4 + 4 + 1 + 8 + 5 + 8 + 6 + 40 + 8 + 1 + 16 + 1 + 8;

  logic [SNAPSHOT_WIDTH-1:0] fields;

  assign fields = {ki_in_use, kp_in_use, boost_in_use, state, cause, locked, losses, band, fine, eqos, trims,
                   trim_saturated, eqos_saturated, error_count, synchronised, sync_losses};

  // Release the clk2g side of the registers from the host reset
  // This side runs while the lane is in reset, so that configuration
  // written then reaches the lane before its release.
  logic [1:0] host_reset_sync;
  logic       host_rst_n;

  always_ff @(posedge clk2g or negedge presetn) begin
    if (!presetn)
      host_reset_sync <= '0;
    else
      host_reset_sync <= {host_reset_sync[0], 1'b1};
  end

  assign host_rst_n = host_reset_sync[1];

  // Bring the lane's run level to pclk
  logic [1:0] running_sync;
  logic       busy;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn)
      running_sync <= '0;
    else
      running_sync <= {running_sync[0], running};
  end

  assign busy = running_sync[1];

  // Refuse a CONFIG write while the lane runs or with gains outside the stable range
  // The lane samples CONFIG once at reset release, so a later write could not take effect.
  logic        access, mapped, writable, gains_stable, refused;
  logic [3:0]  written_kp, written_ki;

  assign access       = psel && penable;
  assign mapped       = paddr == CONFIG || paddr == STATUS || paddr == CODES || paddr == TRIMS0
                     || paddr == TRIMS1 || paddr == FLAGS || paddr == ERRORS || paddr == CONTROL;
  assign writable     = paddr == CONFIG || paddr == CONTROL;
  assign written_kp   = pwdata[7:4];
  assign written_ki   = pwdata[11:8];
  assign gains_stable = written_kp >= KP_LOW && written_kp <= 4'(KP_HIGH) && written_ki <= 4'(KI_HIGH);
  assign refused      = pwrite && (!writable || (paddr == CONFIG && (busy || !gains_stable)));

  // Write the configuration and toggle its strobe
  logic [11:0] config_word;
  logic        config_toggle;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      config_word   <= CONFIG_RESET;
      config_toggle <= 1'b0;
    end else if (access && pwrite && paddr == CONFIG && !refused) begin
      config_word   <= pwdata[11:0];
      config_toggle <= !config_toggle;
    end
  end

  // Write the run-time control, which the lane takes at once
  logic       control_pattern;
  logic [1:0] pattern_sync;

  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn)
      control_pattern <= 1'b0;
    else if (access && pwrite && paddr == CONTROL)
      control_pattern <= pwdata[0];
  end

  // Take the configuration on clk2g when the synchronised strobe toggles
  // The word was written on the same pclk edge as the toggle and holds still
  // until the next write, so it is stable when the strobe arrives.
  logic [2:0]  config_sync;
  logic [11:0] config_lane;

  always_ff @(posedge clk2g or negedge host_rst_n) begin
    if (!host_rst_n) begin
      config_sync <= '0;
      config_lane <= CONFIG_RESET;
    end else begin
      config_sync <= {config_sync[1:0], config_toggle};
      if (config_sync[2] != config_sync[1])
        config_lane <= config_word;
    end
  end

  assign config_boost = config_lane[3:0];
  assign config_kp    = config_lane[7:4];
  assign config_ki    = config_lane[11:8];

  always_ff @(posedge clk2g or negedge host_rst_n) begin
    if (!host_rst_n)
      pattern_sync <= '0;
    else
      pattern_sync <= {pattern_sync[0], control_pattern};
  end

  assign check_pattern = pattern_sync[1];

  // Capture the fields on clk2g for each request from pclk
  // A two-phase handshake holds the snapshot still from its capture until
  // pclk has copied it, so every field of a read comes from one instant.
  logic                      request, acknowledge;
  logic [1:0]                request_sync, acknowledge_sync;
  logic [SNAPSHOT_WIDTH-1:0] snapshot, shown;

  always_ff @(posedge clk2g or negedge host_rst_n) begin
    if (!host_rst_n) begin
      request_sync <= '0;
      acknowledge  <= 1'b0;
      snapshot     <= '0;
    end else begin
      request_sync <= {request_sync[0], request};
      if (request_sync[1] != acknowledge) begin
        snapshot    <= fields;
        acknowledge <= request_sync[1];
      end
    end
  end

  // Copy each acknowledged snapshot to pclk and ask for the next
  always_ff @(posedge pclk or negedge presetn) begin
    if (!presetn) begin
      acknowledge_sync <= '0;
      request          <= 1'b0;
      shown            <= '0;
    end else begin
      acknowledge_sync <= {acknowledge_sync[0], acknowledge};
      if (acknowledge_sync[1] == request) begin
        shown   <= snapshot;
        request <= !request;
      end
    end
  end

  // Decode reads
  logic [11:0] shown_config;
  logic [3:0]  shown_state, shown_cause;
  logic        shown_locked;
  logic [7:0]  shown_losses, shown_sync_losses;
  logic [4:0]  shown_band;
  logic [7:0]  shown_fine;
  logic [5:0]  shown_eqos;
  logic [39:0] shown_trims;
  logic [7:0]  shown_trim_saturated;
  logic        shown_eqos_saturated;
  logic [15:0] shown_errors;
  logic        shown_synchronised;

  assign {shown_config, shown_state, shown_cause, shown_locked, shown_losses, shown_band, shown_fine, shown_eqos,
          shown_trims, shown_trim_saturated, shown_eqos_saturated, shown_errors, shown_synchronised,
          shown_sync_losses} = shown;

  function automatic logic [31:0] trim_bytes(input logic [19:0] four);
    logic [31:0] packed_trims;
    packed_trims = '0;
    for (int k = 0; k < 4; k++)
      packed_trims[8*k +: 5] = four[5*k +: 5];
    trim_bytes = packed_trims;
  endfunction

  logic [31:0] trims_low, trims_high;

  assign trims_low  = trim_bytes(shown_trims[19:0]);
  assign trims_high = trim_bytes(shown_trims[39:20]);

  always_comb begin
    prdata = '0;
    if (psel && !pwrite) begin
      case (paddr)
        CONFIG:  prdata = {20'd0, busy ? shown_config : config_word};
        STATUS:  prdata = {8'd0, shown_losses, 7'd0, shown_locked, shown_cause, shown_state};
        CODES:   prdata = {10'd0, shown_eqos, shown_fine, 3'd0, shown_band};
        TRIMS0:  prdata = trims_low;
        TRIMS1:  prdata = trims_high;
        FLAGS:   prdata = {23'd0, shown_eqos_saturated, shown_trim_saturated};
        ERRORS:  prdata = {shown_sync_losses, 7'd0, shown_synchronised, shown_errors};
        CONTROL: prdata = {31'd0, control_pattern};
        default: prdata = '0;
      endcase
    end
  end

  assign pready  = 1'b1;
  assign pslverr = access && (!mapped || refused);

endmodule
