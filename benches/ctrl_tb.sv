// Gain register testbench

`timescale 1ns / 1ps

module ctrl_tb;

    logic [2:0] gain;
    logic       load;
    logic       reset_n;
    logic [4:0] sel;
    logic [2:0] cc;
    logic [1:0] lead;

    int fails = 0;
    int unknown = 0;
    int loads = 0;
    realtime last_edge = -1.0;
    logic [9:0] held;

    bb_ctrl dut (.gain(gain), .load(load), .reset_n(reset_n), .sel(sel), .cc(cc), .lead(lead));

    // The PGA's settings by gain step (0 to 24 dB), from its tap string and compensation
    localparam logic [14:0] COMPENSATION = {3'b010, 3'b010, 3'b100, 3'b110, 3'b111};
    localparam logic [1:0] LEAD = 2'b11;
    localparam int TOP_STEP = 4;

    function automatic logic [9:0] model(input logic [2:0] code);
        int step;
        step = code > TOP_STEP ? TOP_STEP : code;
        return {5'(1 << step), COMPENSATION[3 * step +: 3], LEAD};
    endfunction

    // Record every edge that may move the outputs
    always @(posedge load) if (reset_n === 1'b1) last_edge = $realtime;
    always @(negedge reset_n) last_edge = $realtime;

    // Flag an output that moves at any other instant
    always @(sel or cc or lead) begin
        if ($realtime != last_edge && $realtime > 0) begin
            fails++;
            $display("error: outputs moved to %b %b %b at %0t ns with no load edge or reset", sel, cc, lead, $realtime);
        end
    end

    function automatic int unknown_bits();
        logic [9:0] outputs;
        int count;
        outputs = {sel, cc, lead};
        count = 0;
        for (int index = 0; index < 10; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) count++;
        return count;
    endfunction

    task automatic expect_outputs(input logic [9:0] expected, input string label);
        if ({sel, cc, lead} !== expected) begin
            fails++;
            $display("error: %s: outputs %b %b %b, expected %b %b %b", label, sel, cc, lead,
                     expected[9:5], expected[4:2], expected[1:0]);
        end
    endtask

    // Set a code, check that it waits for the strobe, then load it
    task automatic load_code(input logic [2:0] code);
        gain = code;
        #5;
        expect_outputs(held, $sformatf("code %0d set before its strobe", code));
        load = 1'b1;
        #1;
        loads++;
        held = model(code);
        expect_outputs(held, $sformatf("code %0d after its strobe", code));

        // Change the code while the strobe is high and at its falling edge
        gain = ~code;
        #5;
        load = 1'b0;
        #5;
        expect_outputs(held, $sformatf("code %0d after the strobe fell", code));
    endtask

    // Load eight codes, the first in the lowest bits
    task automatic load_order(input logic [23:0] codes, input string name);
        $display("step load in %s order", name);
        for (int index = 0; index < 8; index++) load_code(codes[3 * index +: 3]);
    endtask

    localparam logic [23:0] ASCENDING = {3'd7, 3'd6, 3'd5, 3'd4, 3'd3, 3'd2, 3'd1, 3'd0};
    localparam logic [23:0] DESCENDING = {3'd0, 3'd1, 3'd2, 3'd3, 3'd4, 3'd5, 3'd6, 3'd7};
    localparam logic [23:0] SHUFFLED = {3'd5, 3'd7, 3'd2, 3'd4, 3'd1, 3'd6, 3'd0, 3'd3};
    localparam logic [23:0] NEIGHBOURS = {3'd4, 3'd0, 3'd1, 3'd4, 3'd2, 3'd5, 3'd3, 3'd4};

    initial begin
        // Start with every input unknown
        gain = 3'bx;
        load = 1'bx;
        reset_n = 1'bx;
        #10;

        // Assert reset, then release it
        $display("step reset from unknown inputs");
        reset_n = 1'b0;
        #1;
        unknown += unknown_bits();
        held = model(3'd0);
        expect_outputs(held, "reset asserted");
        load = 1'b0;
        gain = 3'd4;
        #5;
        reset_n = 1'b1;
        #1;
        unknown += unknown_bits();
        expect_outputs(held, "reset released");
        #5;

        load_order(ASCENDING, "ascending");
        load_order(DESCENDING, "descending");

        // Reset in the middle, where a strobe must be ignored until release
        $display("step reset between loads");
        load_code(3'd3);
        reset_n = 1'b0;
        #1;
        held = model(3'd0);
        expect_outputs(held, "reset asserted after code 3");
        gain = 3'd2;
        load = 1'b1;
        #5;
        expect_outputs(held, "strobe under reset");
        load = 1'b0;
        #5;
        reset_n = 1'b1;
        #5;
        expect_outputs(held, "reset released after code 3");

        load_order(SHUFFLED, "shuffled");
        load_order(NEIGHBOURS, "neighbouring");

        $display("loads = %0d", loads);
        $display("fails = %0d", fails);
        $display("x_after_reset = %0d", unknown);
        $finish(0);
    end

endmodule
