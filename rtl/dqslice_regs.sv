// Register block of the slice, written and read on the word clock.
module dqslice_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_we,
  output logic [15:0] reg_rdata,
  input  logic [7:0]  status,
  input  logic [7:0]  data_code,
  input  logic [7:0]  edge_code,
  input  logic [7:0]  master_code,
  input  logic [2:0]  sel_d,
  input  logic [2:0]  sel_e,
  input  logic [7:0]  per_ui,
  input  logic [15:0] errors,
  input  logic [7:0]  code_min,
  input  logic [7:0]  code_max,
  input  logic [4:0]  bit_offset,
  input  logic [7:0]  coarse_step,
  input  logic [3:0]  state_code,
  output logic        retrain,
  output logic        clear,
  output logic        prbs_tx,
  output logic        prbs_check,
  output logic        data_override,
  output logic        edge_override,
  output logic        master_override,
  output logic        tap_override,
  output logic        track_hold,
  output logic [7:0]  data_target,
  output logic [7:0]  edge_target,
  output logic [7:0]  master_target,
  output logic [2:0]  tap_target_d,
  output logic [2:0]  tap_target_e,
  output logic [7:0]  kp,
  output logic [7:0]  ki,
  output logic [7:0]  per_ui_min,
  output logic [7:0]  per_ui_max
);

  `include "dqslice_params.svh"

  // ADDRESSES
  localparam logic [3:0] CONTROL   = 4'h0;
  localparam logic [3:0] STATUS    = 4'h1;
  localparam logic [3:0] DATA      = 4'h2;
  localparam logic [3:0] EDGE      = 4'h3;
  localparam logic [3:0] MASTER    = 4'h4;
  localparam logic [3:0] OVR_DATA  = 4'h5;
  localparam logic [3:0] OVR_EDGE  = 4'h6;
  localparam logic [3:0] OVR_MAST  = 4'h7;
  localparam logic [3:0] GAINS     = 4'h8;
  localparam logic [3:0] ERRORS    = 4'h9;
  localparam logic [3:0] RANGE     = 4'hA;
  localparam logic [3:0] TRAINING  = 4'hB;
  localparam logic [3:0] BOUNDS    = 4'hC;
  localparam logic [3:0] IDENT     = 4'hF;

  logic [6:0] control;

  assign {track_hold, tap_override, master_override, edge_override, data_override, prbs_check,
          prbs_tx} = control;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control       <= '0;
      retrain       <= 1'b0;
      clear         <= 1'b0;
      data_target   <= '0;
      edge_target   <= '0;
      master_target <= '0;
      tap_target_d  <= '0;
      tap_target_e  <= '0;
      kp            <= 8'(TRACK_KP);
      ki            <= 8'(TRACK_KI);
      per_ui_min    <= 8'(MIN_PER_UI);
      per_ui_max    <= 8'(MAX_PER_UI);
    end else begin
      retrain <= 1'b0;
      clear   <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          CONTROL: begin
            retrain <= reg_wdata[0];
            control <= reg_wdata[7:1];
            clear   <= reg_wdata[8];
          end
          OVR_DATA: begin
            data_target  <= reg_wdata[7:0];
            tap_target_d <= reg_wdata[10:8];
          end
          OVR_EDGE: begin
            edge_target  <= reg_wdata[7:0];
            tap_target_e <= reg_wdata[10:8];
          end
          OVR_MAST: master_target <= reg_wdata[7:0];
          GAINS:    {ki, kp} <= reg_wdata;
          BOUNDS:   {per_ui_max, per_ui_min} <= reg_wdata;
          default: ;
        endcase
      end
    end
  end

  // READ
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= '0;
    end else begin
      case (reg_addr)
        CONTROL:  reg_rdata <= {8'h00, control, 1'b0};
        STATUS:   reg_rdata <= {4'h0, state_code, status};
        DATA:     reg_rdata <= {5'h00, sel_d, data_code};
        EDGE:     reg_rdata <= {5'h00, sel_e, edge_code};
        MASTER:   reg_rdata <= {per_ui, master_code};
        OVR_DATA: reg_rdata <= {5'h00, tap_target_d, data_target};
        OVR_EDGE: reg_rdata <= {5'h00, tap_target_e, edge_target};
        OVR_MAST: reg_rdata <= {8'h00, master_target};
        GAINS:    reg_rdata <= {ki, kp};
        ERRORS:   reg_rdata <= errors;
        RANGE:    reg_rdata <= {code_max, code_min};
        TRAINING: reg_rdata <= {coarse_step, 3'h0, bit_offset};
        BOUNDS:   reg_rdata <= {per_ui_max, per_ui_min};
        IDENT:    reg_rdata <= 16'hD051;
        default:  reg_rdata <= '0;
      endcase
    end
  end

endmodule
