// Register block on a plain synchronous bus.
`timescale 1ns / 1ps

module regs (
    input  logic       clk200,
    input  logic       rst_n,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    input  logic       we,
    output logic [7:0] rdata,
    input  logic [3:0] status,       // ready, dcc_locked, dcc_timeout, training
    input  logic [5:0] dcc_code,     // code in use
    output logic       restart,      // one clk200 cycle
    output logic       prbs_on,
    output logic       prbs31,
    output logic       dcc_manual,
    output logic [3:0] ffe,
    output logic [2:0] c2,
    output logic [5:0] manual_code,
    output logic [3:0] timeout_log2,
    output logic [7:0] settle
);

    localparam logic [3:0] ADDR_CTRL    = 4'd0;
    localparam logic [3:0] ADDR_FFE     = 4'd1;
    localparam logic [3:0] ADDR_C2      = 4'd2;
    localparam logic [3:0] ADDR_DCC     = 4'd3;
    localparam logic [3:0] ADDR_TIMEOUT = 4'd4;
    localparam logic [3:0] ADDR_STATUS  = 4'd5;
    localparam logic [3:0] ADDR_SETTLE  = 4'd6;

    localparam logic [7:0] FFE_MAX     = 8'd10;
    localparam logic [7:0] C2_MAX      = 8'd7;
    localparam logic [7:0] DCC_MAX     = 8'd63;
    localparam logic [7:0] TIMEOUT_MIN = 8'd7;    // a part at three sigma of zero and offset needs 65 decisions
    localparam logic [7:0] TIMEOUT_MAX = 8'd12;

    // WRITES
    // Every field compares the whole byte with its limit, so a large value
    // clamps instead of wrapping into its low bits.
    always_ff @(posedge clk200 or negedge rst_n) begin
        if (!rst_n) begin
            restart      <= 1'b0;
            prbs_on      <= 1'b0;
            prbs31       <= 1'b0;
            dcc_manual   <= 1'b0;
            ffe          <= 4'd0;
            c2           <= 3'd0;   // largest stress margin of the output stage at every corner
            manual_code  <= 6'd32;
            timeout_log2 <= 4'd8;
            settle       <= 8'd10;   // twice the sensor's one-LSB settling at slow
        end else begin
            restart <= we && addr == ADDR_CTRL && wdata[0];

            if (we) begin
                case (addr)
                    ADDR_CTRL: begin
                        prbs_on    <= wdata[1];
                        prbs31     <= wdata[2];
                        dcc_manual <= wdata[3];
                    end
                    ADDR_FFE:
                        ffe <= wdata > FFE_MAX ? FFE_MAX[3:0] : wdata[3:0];
                    ADDR_C2:
                        c2 <= wdata > C2_MAX ? C2_MAX[2:0] : wdata[2:0];
                    ADDR_DCC:
                        manual_code <= wdata > DCC_MAX ? DCC_MAX[5:0] : wdata[5:0];
                    ADDR_TIMEOUT:
                        if (wdata < TIMEOUT_MIN)
                            timeout_log2 <= TIMEOUT_MIN[3:0];
                        else if (wdata > TIMEOUT_MAX)
                            timeout_log2 <= TIMEOUT_MAX[3:0];
                        else
                            timeout_log2 <= wdata[3:0];
                    ADDR_SETTLE:
                        settle <= wdata == 8'd0 ? 8'd1 : wdata;
                    default: ;
                endcase
            end
        end
    end

    // READS
    // rdata holds the value before a write on the same edge.
    always_ff @(posedge clk200 or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                ADDR_CTRL:    rdata <= {4'd0, dcc_manual, prbs31, prbs_on, 1'b0};
                ADDR_FFE:     rdata <= {4'd0, ffe};
                ADDR_C2:      rdata <= {5'd0, c2};
                ADDR_DCC:     rdata <= {2'd0, dcc_code};
                ADDR_TIMEOUT: rdata <= {4'd0, timeout_log2};
                ADDR_STATUS:  rdata <= {4'd0, status};
                ADDR_SETTLE:  rdata <= settle;
                default:      rdata <= '0;
            endcase
        end
    end

endmodule
