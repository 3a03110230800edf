`timescale 1ns/1ps
module ctrl_reset;
    localparam real PERIOD = 15625.0;  // 64 kHz, the product clock
    localparam real HALF   = PERIOD / 2;
    localparam real RAMP   = 100.0;    // en, clk and y unknown this long, as while the supply ramps
    localparam real SETTLE = 0.1;      // outputs are sampled this long after each clk or en change

    logic clk;
    logic en;
    logic y;
    logic running = 1'b0;
    wire  bias_en, rst, rsh, valid, bs;

    ashmod_ctrl dut (.clk(clk), .en(en), .y(y), .bias_en(bias_en), .rst(rst), .rsh(rsh), .valid(valid), .bs(bs));

    // CLOCK
    initial forever begin
        wait (running);
        #(HALF);
        if (running) clk = ~clk;
    end

    // COMPARATOR BITS
    // y is a random bit while en is high and unknown while it is low
    integer seed = 1;
    always @(negedge clk)
        if (en === 1'b1) y = $random(seed);

    // SAMPLES
    string phase = "en low, clock held";
    logic  armed = 1'b0;
    int    samples = 0;
    int    unknown = 0;

    function automatic string port_name(input int i);
        case (i)
            4: return "bias_en";
            3: return "rst";
            2: return "rsh";
            1: return "valid";
            default: return "bs";
        endcase
    endfunction

    task automatic sample(input string at);
        logic [4:0] got;
        got = {bias_en, rst, rsh, valid, bs};
        samples++;
        for (int i = 4; i >= 0; i--)
            if (got[i] !== 1'b0 && got[i] !== 1'b1) begin
                unknown++;
                $display("UNKNOWN %0.3f ns, %s, %s: %s %b", $realtime, phase, at, port_name(i), got[i]);
            end
    endtask

    always @(posedge clk) if (armed) begin #(SETTLE); sample("clk rise"); end
    always @(negedge clk) if (armed) begin #(SETTLE); sample("clk fall"); end
    always @(en)          if (armed) begin #(SETTLE); sample("en change"); end

    // eight samples a period, the clock held or not, off the clock edges
    initial begin
        wait (armed);
        #(PERIOD / 16);
        while (armed) begin
            sample("periodic");
            #(PERIOD / 8);
        end
    end

    initial begin
        // power-up: en, clk and y unknown until the supply is up, then en and clk low
        #(RAMP);
        armed = 1'b1;
        en = 1'b0;
        clk = 1'b0;
        #(2 * PERIOD);
        phase = "en low, clock running";
        running = 1'b1;
        repeat (4) @(posedge clk);

        // enable in the low half, then release, valid and eight bits
        @(negedge clk);
        #(HALF / 2);
        phase = "en high, before the release";
        y = 1'b0;
        en = 1'b1;
        repeat (16) @(posedge clk);
        phase = "released, before valid";
        repeat (16) @(posedge clk);
        phase = "valid";
        repeat (8) @(posedge clk);

        // disable in the high half, then the clock stops low
        #(HALF / 2);
        phase = "en low again, clock running";
        en = 1'b0;
        y = 1'bx;
        repeat (4) @(posedge clk);
        @(negedge clk);
        running = 1'b0;
        phase = "en low, clock stopped";
        #(2 * PERIOD);

        armed = 1'b0;
        #(2 * SETTLE);
        $display("ctrl_reset end: %0d samples, %0d unknown", samples, unknown);
        $finish;
    end
endmodule
