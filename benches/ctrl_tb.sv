`timescale 1ns/1ps
module ctrl_tb;
    localparam real PERIOD       = 15625.0;  // 64 kHz, the product clock
    localparam real HALF         = PERIOD / 2;
    localparam real NEAR         = 1.0;      // closest approach of an en change to a clk edge
    localparam real SETTLE       = 0.1;      // outputs are compared this long after each clk or en change
    localparam int  RELEASE_EDGE = 16;
    localparam int  VALID_EDGE   = 32;

    logic clk = 1'b0;
    logic en;
    logic y = 1'b0;
    logic running = 1'b0;
    wire  bias_en, rst, rsh, valid, bs;

    ashmod_ctrl dut (.clk(clk), .en(en), .y(y), .bias_en(bias_en), .rst(rst), .rsh(rsh), .valid(valid), .bs(bs));

    // CLOCK
    // Every start waits a full half before its first edge, so a resumed clock gives no short pulse. A stop must
    // last longer than a half.
    initial forever begin
        wait (running);
        #(HALF);
        if (running) clk = ~clk;
    end

    // COMPARATOR BITS
    // y moves a quarter period after each clk edge, so the falling edge would take another bit than the rising
    integer seed = 1;
    always @(clk) begin
        #(HALF / 2);
        y = $random(seed);
    end

    // CYCLE MODEL
    int   edges = 0;         // rising edges taken with en high since en rose, held above VALID_EDGE
    logic bit_taken = 1'b0;  // y at the last of them

    always @(posedge clk)
        if (en === 1'b1) begin
            if (edges <= VALID_EDGE) edges = edges + 1;
            bit_taken = y;
        end

    always @(negedge en) begin
        edges = 0;
        bit_taken = 1'b0;
    end

    function automatic logic [4:0] expected();  // bias_en rst rsh valid bs
        logic on;
        on = (en === 1'b1);
        return {on, !(on && edges >= RELEASE_EDGE), on && edges >= RELEASE_EDGE, on && edges >= VALID_EDGE,
                on && bit_taken};
    endfunction

    // CHECKS
    string label = "en low at power-up, clock held";
    logic  armed = 1'b0;
    int    checks = 0;
    int    failures = 0;

    function automatic string port_name(input int i);
        case (i)
            4: return "bias_en";
            3: return "rst";
            2: return "rsh";
            1: return "valid";
            default: return "bs";
        endcase
    endfunction

    task automatic check(input string at);
        logic [4:0] want, got;
        want = expected();
        got = {bias_en, rst, rsh, valid, bs};
        checks++;
        for (int i = 4; i >= 0; i--)
            if (got[i] !== want[i]) begin
                failures++;
                $display("FAIL %0.3f ns, %s, %s, model edge %0d: %s %b, expected %b", $realtime, label, at, edges,
                         port_name(i), got[i], want[i]);
            end
    endtask

    always @(posedge clk) if (armed) begin #(SETTLE); check("clk rise"); end
    always @(negedge clk) if (armed) begin #(SETTLE); check("clk fall"); end
    always @(posedge en)  if (armed) begin #(SETTLE); check("en rise");  end
    always @(negedge en)  if (armed) begin #(SETTLE); check("en fall");  end

    // STIMULUS
    // en rises rise_at after a rising edge, stays high over edges_high rising edges and falls fall_at after the
    // last of them (with none, fall_at after the edge it rose behind), then stays low for two periods
    task automatic pulse(input string name, input int edges_high, input real rise_at, input real fall_at);
        label = name;
        @(posedge clk);
        #(rise_at);
        en = 1'b1;
        if (edges_high == 0)
            #(fall_at - rise_at);
        else begin
            repeat (edges_high) @(posedge clk);
            #(fall_at);
        end
        en = 1'b0;
        repeat (2) @(posedge clk);
    endtask

    // en low for 2 ns at low_at after a rising edge, once valid is up; the sequence must start again
    task automatic glitch(input string name, input real low_at);
        label = name;
        @(posedge clk);
        #(HALF / 4);
        en = 1'b1;
        repeat (VALID_EDGE + 2) @(posedge clk);
        #(low_at);
        en = 1'b0;
        #(2 * NEAR);
        en = 1'b1;
        repeat (VALID_EDGE + 2) @(posedge clk);
        #(HALF / 4);
        en = 1'b0;
        repeat (2) @(posedge clk);
    endtask

    // the clock stops after edge stop_edge, high at once or low after the next falling edge, for held periods
    task automatic stopped(input string name, input int stop_edge, input bit high, input int held);
        label = name;
        @(posedge clk);
        #(HALF / 4);
        en = 1'b1;
        repeat (stop_edge) @(posedge clk);
        if (!high) @(negedge clk);
        running = 1'b0;
        #(held * PERIOD / 2);
        check("clock stopped");
        #(held * PERIOD / 2);
        running = 1'b1;
        repeat (VALID_EDGE + 2 - stop_edge) @(posedge clk);
        #(HALF / 4);
        en = 1'b0;
        repeat (2) @(posedge clk);
    endtask

    // en falls and rises again while the clock is stopped after valid; edge 1 is the first rising edge after
    // the clock resumes
    task automatic stopped_toggle(input string name, input bit high);
        label = name;
        @(posedge clk);
        #(HALF / 4);
        en = 1'b1;
        repeat (VALID_EDGE + 2) @(posedge clk);
        if (!high) @(negedge clk);
        running = 1'b0;
        #(2 * PERIOD);
        en = 1'b0;
        #(2 * PERIOD);
        en = 1'b1;
        #(2 * PERIOD);
        check("clock stopped");
        running = 1'b1;
        repeat (VALID_EDGE + 2) @(posedge clk);
        #(HALF / 4);
        en = 1'b0;
        repeat (2) @(posedge clk);
    endtask

    real phases [$];
    int  counts [$] = '{1, 2, 3, 8, 14, 15, 16, 17, 24, 30, 31, 32, 33};

    initial begin
        // power-up: en unknown while the supply ramps, then low; the clock starts with en low
        en = 1'bx;
        #(10.0);
        armed = 1'b1;
        en = 1'b0;
        #(2 * PERIOD);
        check("clock held");
        label = "en low, clock running";
        running = 1'b1;
        repeat (4) @(posedge clk);

        // en raised and lowered at every clock phase: 1 ns either side of both edges, and 16 phases spread over
        // the period, none on an edge
        phases = '{NEAR, HALF - NEAR, HALF + NEAR, PERIOD - NEAR};
        for (int k = 0; k < 16; k++) phases.push_back((k + 0.5) * PERIOD / 16);
        foreach (phases[i])
            pulse($sformatf("en at phase %0.3f ns", phases[i]), VALID_EDGE + 4, phases[i], phases[i]);

        // pulses over no edge and over fewer edges than the release or the valid wait, falling 1 ns after the
        // last edge or 1 ns before the next
        pulse("en pulse between edges", 0, NEAR, PERIOD - NEAR);
        pulse("en pulse of 2 ns in the low half", 0, HALF + NEAR, HALF + 3 * NEAR);
        pulse("en pulse of 2 ns across a rising edge", 1, PERIOD - NEAR, NEAR);
        foreach (counts[i]) begin
            pulse($sformatf("en low 1 ns after edge %0d", counts[i]), counts[i], HALF / 4, NEAR);
            pulse($sformatf("en low 1 ns before edge %0d", counts[i] + 1), counts[i], PERIOD - NEAR, PERIOD - NEAR);
        end

        glitch("en low for 2 ns across a rising edge", PERIOD - NEAR);
        glitch("en low for 2 ns across a falling edge", HALF - NEAR);
        glitch("en low for 2 ns in the high half", HALF / 2);

        // clock stopped while enabled, high and low, before the release, before valid and after valid
        stopped("clock stopped high after edge 10", 10, 1'b1, 5);
        stopped("clock stopped low after edge 10", 10, 1'b0, 5);
        stopped("clock stopped high after edge 20", 20, 1'b1, 5);
        stopped("clock stopped low after edge 20", 20, 1'b0, 5);
        stopped("clock stopped high after edge 31", 31, 1'b1, 5);
        stopped("clock stopped high after valid", VALID_EDGE + 1, 1'b1, 5);
        stopped("clock stopped low after valid", VALID_EDGE + 1, 1'b0, 5);
        stopped_toggle("en low and high again, clock stopped high", 1'b1);
        stopped_toggle("en low and high again, clock stopped low", 1'b0);

        label = "end";
        #(2 * SETTLE);
        $display("ctrl_tb end: %0d checks, %0d failures", checks, failures);
        $finish;
    end
endmodule
