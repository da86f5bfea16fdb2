// ------------------------------------------------------------------------
// biavel_ctrl.sv   gain, trim and fast-settle registers
// ------------------------------------------------------------------------
module biavel_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       gain_write,
    input  logic [1:0] gain_data,
    input  logic       trim_write,
    input  logic [5:0] trim_data,
    input  logic [5:0] fuse_trim,
    input  logic       settle_request,
    output logic       fs,
    output logic [1:0] gain,
    output logic [5:0] trim
);

    localparam logic [8:0] HOLD_CYCLES = 9'd328;
    localparam logic [1:0] GAIN_RESET  = 2'b00;
    localparam logic [5:0] TRIM_RESET  = 6'b100000;

    logic [8:0] remaining;
    logic       fuse_loaded;

    // ---------------------------------------------------------------- settle hold
    // Edge 0 is the edge that samples settle_request high, or the last edge
    // before rst_n rises. fs is high from reset or edge 0 and falls on the
    // 328th rising edge after edge 0, so edges 1 to 328 sample it high.
    // rst_n acts at once, and must rise away from the rising edge of clk.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remaining <= HOLD_CYCLES;
            fs        <= 1'b1;
        end else if (settle_request) begin
            remaining <= HOLD_CYCLES;
            fs        <= 1'b1;
        end else if (remaining != 9'd0) begin
            remaining <= remaining - 9'd1;
            fs        <= (remaining != 9'd1);
        end
    end

    // ---------------------------------------------------------------- gain
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            gain <= GAIN_RESET;
        else if (gain_write)
            gain <= gain_data;
    end

    // ---------------------------------------------------------------- trim
    // The fuse word loads on the first edge after reset. A write from the
    // SoC on that same edge wins.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim        <= TRIM_RESET;
            fuse_loaded <= 1'b0;
        end else begin
            fuse_loaded <= 1'b1;
            if (trim_write)
                trim <= trim_data;
            else if (!fuse_loaded)
                trim <= fuse_trim;
        end
    end

endmodule
