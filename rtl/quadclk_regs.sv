// Register block on ctl_clk: control, force codes, dead bands, refresh, status

module quadclk_regs (
  input  logic       clk,
  input  logic       rst_n,

  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [7:0] reg_rdata,

  input  logic       locked,
  input  logic       lol,
  input  logic       cal_fail,
  input  logic [3:0] state,
  input  logic signed [6:0] dcc_code,
  input  logic signed [6:0] qec_code,
  input  logic signed [6:0] dcc_trim,
  input  logic signed [6:0] qec_trim,
  input  logic       [7:0] dcc_weight,
  input  logic       [7:0] qec_weight,
  input  logic       [3:0] dcc_band,
  input  logic       [3:0] qec_band,
  input  logic             dcc_widened,
  input  logic             qec_widened,

  output logic       dcc_freeze,
  output logic       qec_freeze,
  output logic       dcc_force,
  output logic       qec_force,
  output logic [6:0] dcc_force_code,
  output logic [6:0] qec_force_code,
  output logic [3:0] dcc_fraction,
  output logic [3:0] qec_fraction,
  output logic [7:0] refresh_period,
  output logic       restart,
  output logic       lol_clear
);

  localparam logic [3:0] ADDR_CONTROL    = 4'd0;
  localparam logic [3:0] ADDR_STATUS     = 4'd1;
  localparam logic [3:0] ADDR_DCC_FORCE  = 4'd2;
  localparam logic [3:0] ADDR_QEC_FORCE  = 4'd3;
  localparam logic [3:0] ADDR_DCC_CODE   = 4'd4;
  localparam logic [3:0] ADDR_QEC_CODE   = 4'd5;
  localparam logic [3:0] ADDR_DCC_TRIM   = 4'd6;
  localparam logic [3:0] ADDR_QEC_TRIM   = 4'd7;
  localparam logic [3:0] ADDR_DELTA      = 4'd8;
  localparam logic [3:0] ADDR_COMMAND    = 4'd9;
  localparam logic [3:0] ADDR_REFRESH    = 4'd10;
  localparam logic [3:0] ADDR_QEC_WEIGHT = 4'd11;
  localparam logic [3:0] ADDR_BAND       = 4'd12;
  localparam logic [3:0] ADDR_DCC_WEIGHT = 4'd13;
  localparam logic [3:0] ADDR_WIDENED    = 4'd14;

  // both dead bands at half a code, in eighths, plus their allowances
  localparam logic [7:0] DELTA_RESET = 8'h44;

  // QEC offset refresh every 4 x 64 cycles
  localparam logic [7:0] REFRESH_RESET = 8'd4;

  logic [7:0] delta;
  assign dcc_fraction = delta[3:0];
  assign qec_fraction = delta[7:4];

  // writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      {qec_force, dcc_force, qec_freeze, dcc_freeze} <= 4'b0000;
      dcc_force_code <= 7'd0;
      qec_force_code <= 7'd0;
      delta          <= DELTA_RESET;
      refresh_period <= REFRESH_RESET;
      restart        <= 1'b0;
      lol_clear      <= 1'b0;
    end else begin
      restart   <= reg_we && reg_addr == ADDR_COMMAND && reg_wdata[0];
      lol_clear <= reg_we && reg_addr == ADDR_STATUS && reg_wdata[1];
      if (reg_we)
        case (reg_addr)
          ADDR_CONTROL:   {qec_force, dcc_force, qec_freeze, dcc_freeze} <= reg_wdata[3:0];
          ADDR_DCC_FORCE: dcc_force_code <= reg_wdata[6:0];
          ADDR_QEC_FORCE: qec_force_code <= reg_wdata[6:0];
          ADDR_DELTA:     delta <= reg_wdata;
          ADDR_REFRESH:   refresh_period <= reg_wdata;
          default: ;
        endcase
    end

  // reads
  always_comb
    case (reg_addr)
      ADDR_CONTROL:    reg_rdata = {4'd0, qec_force, dcc_force, qec_freeze, dcc_freeze};
      ADDR_STATUS:     reg_rdata = {state, 1'b0, cal_fail, lol, locked};
      ADDR_DCC_FORCE:  reg_rdata = {1'b0, dcc_force_code};
      ADDR_QEC_FORCE:  reg_rdata = {1'b0, qec_force_code};
      ADDR_DCC_CODE:   reg_rdata = 8'(dcc_code);
      ADDR_QEC_CODE:   reg_rdata = 8'(qec_code);
      ADDR_DCC_TRIM:   reg_rdata = 8'(dcc_trim);
      ADDR_QEC_TRIM:   reg_rdata = 8'(qec_trim);
      ADDR_DELTA:      reg_rdata = delta;
      ADDR_REFRESH:    reg_rdata = refresh_period;
      ADDR_QEC_WEIGHT: reg_rdata = qec_weight;
      ADDR_BAND:       reg_rdata = {qec_band, dcc_band};
      ADDR_DCC_WEIGHT: reg_rdata = dcc_weight;
      ADDR_WIDENED:    reg_rdata = {6'd0, qec_widened, dcc_widened};
      default:        reg_rdata = 8'd0;
    endcase

endmodule
