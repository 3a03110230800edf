// Enable, reset and data-valid sequencer of the Ashmod modulator.
module ashmod_ctrl (
    input  logic clk,
    input  logic en,
    input  logic y,
    output logic bias_en,
    output logic rst,
    output logic rsh,
    output logic valid,
    output logic bs
);
    logic       sync1, sync2;   // two-flop synchronizer of en (asynchronous assert, synchronous release)
    logic [3:0] cnt;            // edges since sync2 rose, modulo 16
    logic       rel;            // reset released
    logic       val_q;          // data valid
    logic       bs_q;           // registered comparator bit

    // Edge 1 is the first clk rising edge at which sync1 samples its reset released. cnt counts from edge 3, so
    // it holds 13 before edge 16 (rel = 0: rst falls) and again before edge 32 (rel = 1: valid rises).
    logic hit;
    assign hit = (cnt == 4'd13);

    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
            cnt   <= 4'd0;
            rel   <= 1'b0;
            val_q <= 1'b0;
            bs_q  <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            sync2 <= sync1;
            if (sync2 && !val_q)
                cnt <= cnt + 4'd1;
            if (sync2 && hit)
                rel <= 1'b1;
            if (rel && hit)
                val_q <= 1'b1;
            bs_q <= y;
        end
    end

    assign bias_en = en;
    assign rst     = !rel;
    assign rsh     = rel;
    assign valid   = val_q;
    assign bs      = bs_q;
endmodule
