`timescale 1ns / 1ps

module litos_cal_bench;

    localparam int  PERIOD = 1000;
    localparam int  SYNC   = 2;
    localparam int  SEARCH = 10;
    localparam int  TRACE  = 16;
    localparam real LSB    = 0.5;

    logic       clk;
    logic       en;
    logic       vin_ok;
    logic       loop = 1'b0;
    logic       cmp;
    logic [4:0] trim;
    logic       run;
    logic       ready;

    int    failures = 0;
    int    checks   = 0;
    string name     = "power-up";

    // outputs after each rising edge of one search, and the search expected from the model
    logic [4:0] trace_trim  [1:TRACE];
    logic       trace_run   [1:TRACE];
    logic       trace_ready [1:TRACE];
    logic [4:0] plan        [0:SEARCH];

    litos_cal dut (
        .clk    (clk),
        .en     (en),
        .vin_ok (vin_ok),
        .cmp    (cmp),
        .trim   (trim),
        .run    (run),
        .ready  (ready)
    );

    litos_cal_analog analog (
        .trim (trim),
        .run  (run),
        .loop (loop),
        .cmp  (cmp)
    );

    // checks
    task automatic check(input logic condition, input string message);
        checks++;
        if (condition !== 1'b1) begin
            failures++;
            $display("FAIL %s: %s at %0d ns (trim %b run %b ready %b)",
                     name, message, $time, trim, run, ready);
        end
    endtask

    task automatic expect_off(input string message);
        check(trim === 5'b10000 && run === 1'b0 && ready === 1'b0, message);
    endtask

    task automatic expect_held(input logic [4:0] code, input string message);
        check(trim === code && run === 1'b1 && ready === 1'b1, message);
    endtask

    // clock
    task automatic cycle();
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
    endtask

    // the model and the operation table give the code after every search clock
    task automatic plan_search();
        logic [4:0] code;
        code = 5'b10000;
        plan[0] = code;
        for (int position = 4; position >= 0; position--) begin
            code[position] = 1'b1;
            plan[2 * (4 - position) + 1] = code;
            if (analog.above_null(code)) code[position] = 1'b0;
            plan[2 * (4 - position) + 2] = code;
        end
    endtask

    task automatic expect_nulled(input logic [4:0] code);
        real offset_mv;
        real residual_mv;
        offset_mv   = analog.offset_mv;
        residual_mv = analog.trimmed_mv(code);
        if (offset_mv >= 16.0 * analog.lsb_mv)
            check(code === 5'b11111, $sformatf("ended at %b, not 11111, above the range", code));
        else if (offset_mv < -16.0 * analog.lsb_mv)
            check(code === 5'b00000, $sformatf("ended at %b, not 00000, below the range", code));
        else
            check(residual_mv >= 0.0 && residual_mv < analog.lsb_mv,
                  $sformatf("code %b leaves %0.3f mV, not within one LSB of %0.3f mV",
                            code, residual_mv, analog.lsb_mv));
    endtask

    // One search from an enable given while the clock was stopped, traced
    // edge by edge. An enable that rose on a clock edge may or may not be seen
    // at that edge, so the caller gives the range of sync clocks it accepts.
    task automatic search(input logic [4:0] code, input int sync_min = SYNC, input int sync_max = SYNC);
        int third   = 0;
        int run_at  = 0;
        int ready_at = 0;
        int sync_clocks;
        int search_clocks;
        int mismatch = 0;
        logic [4:0] want_trim;
        logic       want_run;

        plan_search();
        for (int edge_count = 1; edge_count <= TRACE; edge_count++) begin
            cycle();
            trace_trim[edge_count]  = trim;
            trace_run[edge_count]   = run;
            trace_ready[edge_count] = ready;
        end

        // state durations from the outputs: bit 3 goes on trial at the third search clock
        for (int edge_count = TRACE; edge_count >= 1; edge_count--) begin
            if (trace_trim[edge_count][3] === 1'b1) third = edge_count;
            if (trace_run[edge_count] === 1'b1) run_at = edge_count;
            if (trace_ready[edge_count] === 1'b1) ready_at = edge_count;
        end
        sync_clocks   = third - 3;
        search_clocks = run_at - sync_clocks;
        check(third > 0, "bit 3 never on trial");
        if (third > 0) begin
            check(sync_clocks >= sync_min && sync_clocks <= sync_max,
                  $sformatf("sync took %0d clocks", sync_clocks));
            check(run_at > 0 && search_clocks == SEARCH, $sformatf("search took %0d clocks", search_clocks));
        end
        check(ready_at == run_at, $sformatf("ready rose at clock %0d, run at clock %0d", ready_at, run_at));

        // every clock against the plan
        if (sync_clocks < sync_min || sync_clocks > sync_max) sync_clocks = sync_min;
        for (int edge_count = 1; edge_count <= TRACE && mismatch == 0; edge_count++) begin
            int step;
            step      = edge_count - sync_clocks;
            want_trim = step <= 0 ? plan[0] : step >= SEARCH ? plan[SEARCH] : plan[step];
            want_run  = step >= SEARCH;
            if (trace_trim[edge_count] !== want_trim || trace_run[edge_count] !== want_run
                    || trace_ready[edge_count] !== want_run)
                mismatch = edge_count;
        end
        check(mismatch == 0,
              $sformatf("clock %0d gave trim %b run %b ready %b", mismatch, trace_trim[mismatch],
                        trace_run[mismatch], trace_ready[mismatch]));

        check(trim === code, $sformatf("found %b, expected %b", trim, code));
        expect_nulled(trim);
        expect_held(code, "not regulating after the search");
    endtask

    task automatic regulate(input logic [4:0] code, input int clocks);
        repeat (clocks) begin
            loop = ~loop;
            cycle();
            expect_held(code, "code or run lost in regulate");
        end
    endtask

    // one calibration from off, with the clock stopped until the enable
    task automatic calibrate(input string label, input real offset_mv, input real lsb_mv,
                             input logic [4:0] code);
        name = label;
        en   = 1'b0;
        analog.offset_mv = offset_mv;
        analog.lsb_mv    = lsb_mv;
        #(PERIOD);
        expect_off("not off before the enable");
        en = 1'b1;
        search(code);
        regulate(code, 3);
    endtask

    // the enable on a rising clock edge, in one of three orders within the time step
    task automatic enable_at_edge(input int order);
        #(PERIOD / 2);
        case (order)
            0: begin en = 1'b1; clk = 1'b1; end
            1: begin clk = 1'b1; en = 1'b1; end
            default: begin clk = 1'b1; en <= 1'b1; end
        endcase
        #(PERIOD / 2) clk = 1'b0;
    endtask

    task automatic disable_at_edge(input int order);
        #(PERIOD / 2);
        case (order)
            0: begin en = 1'b0; clk = 1'b1; end
            1: begin clk = 1'b1; en = 1'b0; end
            default: begin clk = 1'b1; en <= 1'b0; end
        endcase
        #1 expect_off($sformatf("not off after en fell on a clock edge, order %0d", order));
        #(PERIOD / 2 - 1) clk = 1'b0;
    endtask

    initial begin
        // power-up, flops unknown until the reset
        clk = 1'b0;
        #10;
        en     = 1'b0;
        vin_ok = 1'b0;
        #1 expect_off("no reset at power-up");
        #100 vin_ok = 1'b1;

        // across the range, lsb 0.5 mV
        calibrate("offset -7.80 mV", -7.80, LSB, 5'd0);
        calibrate("offset -6.10 mV", -6.10, LSB, 5'd3);
        calibrate("offset -2.95 mV", -2.95, LSB, 5'd10);
        calibrate("offset -1.87 mV", -1.87, LSB, 5'd12);
        calibrate("offset -0.30 mV", -0.30, LSB, 5'd15);
        calibrate("offset 0.20 mV", 0.20, LSB, 5'd16);
        calibrate("offset 1.34 mV", 1.34, LSB, 5'd18);
        calibrate("offset 1.96 mV", 1.96, LSB, 5'd19);
        calibrate("offset 4.40 mV", 4.40, LSB, 5'd24);
        calibrate("offset 7.20 mV", 7.20, LSB, 5'd30);
        calibrate("offset 7.74 mV", 7.74, LSB, 5'd31);

        // other steps per code
        calibrate("offset 2.00 mV, lsb 0.42 mV", 2.00, 0.42, 5'd20);
        calibrate("offset -3.30 mV, lsb 0.61 mV", -3.30, 0.61, 5'd10);
        calibrate("offset 0.90 mV, lsb 0.61 mV", 0.90, 0.61, 5'd17);

        // beyond either end
        calibrate("offset -8.30 mV", -8.30, LSB, 5'd0);
        calibrate("offset -30.00 mV", -30.00, LSB, 5'd0);
        calibrate("offset 8.20 mV", 8.20, LSB, 5'd31);
        calibrate("offset 25.00 mV", 25.00, LSB, 5'd31);

        // on every code boundary, where the trimmed offset is exactly zero
        for (int step = -16; step <= 15; step++) begin
            calibrate($sformatf("boundary %0d LSB of 0.5 mV", step), step * LSB, LSB, 5'(16 + step));
            calibrate($sformatf("boundary %0d LSB of 0.42 mV", step), step * 0.42, 0.42, 5'(16 + step));
        end

        // en rises on a clock edge
        for (int order = 0; order < 3; order++) begin
            name = $sformatf("en rises on a clock edge, order %0d", order);
            en = 1'b0;
            analog.offset_mv = 1.34;
            analog.lsb_mv    = LSB;
            #(PERIOD);
            enable_at_edge(order);
            search(5'd18, SYNC - 1, SYNC);
            regulate(5'd18, 3);
        end

        // en falls on a clock edge in sync, in search and in regulate
        for (int order = 0; order < 3; order++) begin
            for (int stage = 0; stage < 3; stage++) begin
                int edges_before;
                edges_before = stage == 0 ? 1 : stage == 1 ? 7 : 14;
                name = $sformatf("en falls on clock edge %0d, order %0d", edges_before + 1, order);
                en = 1'b0;
                analog.offset_mv = -2.95;
                analog.lsb_mv    = LSB;
                #(PERIOD);
                en = 1'b1;
                repeat (edges_before) cycle();
                disable_at_edge(order);
                repeat (3) begin
                    cycle();
                    expect_off("not off with en low and the clock running");
                end
                en = 1'b1;
                search(5'd10);
                regulate(5'd10, 2);
            end
        end

        // en toggles on clock edges, high for one, two and three clocks
        for (int order = 0; order < 3; order++) begin
            for (int width = 1; width <= 3; width++) begin
                name = $sformatf("en high for %0d clocks between edges, order %0d", width, order);
                en = 1'b0;
                analog.offset_mv = -8.30;
                analog.lsb_mv    = LSB;
                #(PERIOD);
                repeat (4) begin
                    enable_at_edge(order);
                    check(trim === 5'b10000 && run === 1'b0 && ready === 1'b0, "left off after en rose");
                    repeat (width - 1) begin
                        cycle();
                        expect_off("left off while en is high");
                    end
                    disable_at_edge(order);
                end
                enable_at_edge(order);
                search(5'd0, SYNC - 1, SYNC);
            end
        end

        // search, then regulate while the offset drifts and the loop moves cmp
        calibrate("regulate", 1.34, LSB, 5'd18);
        analog.offset_mv = -5.0;
        regulate(5'd18, 40);
        analog.offset_mv = 6.0;
        regulate(5'd18, 40);

        // vin_ok dips between two edges of the search
        for (int edges_before = 1; edges_before <= 12; edges_before++) begin
            name = $sformatf("vin_ok dips after search clock %0d", edges_before);
            en = 1'b0;
            analog.offset_mv = 4.4;
            analog.lsb_mv    = LSB;
            #(PERIOD);
            en = 1'b1;
            repeat (edges_before) cycle();
            if (edges_before == 12) expect_held(5'd24, "not regulating before the dip");
            #(PERIOD / 4) vin_ok = 1'b0;
            #1 expect_off("not off at once when vin_ok fell");
            #(PERIOD / 4) vin_ok = 1'b1;
            #1 expect_off("not off when vin_ok rose");
            #(PERIOD / 2 - 2);
            search(5'd24);
            regulate(5'd24, 2);
        end

        // vin_ok low for several clocks of the search
        name = "vin_ok low over three clocks of the search";
        calibrate(name, 1.96, LSB, 5'd19);
        en = 1'b0;
        #(PERIOD) en = 1'b1;
        repeat (6) cycle();
        vin_ok = 1'b0;
        #1 expect_off("not off at once when vin_ok fell");
        repeat (3) begin
            cycle();
            expect_off("not off with vin_ok low and the clock running");
        end
        vin_ok = 1'b1;
        search(5'd19);
        regulate(5'd19, 2);

        // vin_ok dips in regulate, clock running
        name = "vin_ok dips in regulate";
        calibrate(name, -6.1, LSB, 5'd3);
        regulate(5'd3, 5);
        #(PERIOD / 4) vin_ok = 1'b0;
        #1 expect_off("not off at once when vin_ok fell");
        #(PERIOD / 4) vin_ok = 1'b1;
        #(PERIOD / 2 - 1);
        search(5'd3);

        // clock stopped at ready, en falls
        name = "en falls in regulate, clock stopped";
        calibrate(name, 0.2, LSB, 5'd16);
        #(20 * PERIOD) expect_held(5'd16, "code lost with the clock stopped");
        en = 1'b0;
        #1 expect_off("not off at once when en fell");
        #(5 * PERIOD) expect_off("not off with en low");

        // clock stopped at ready, restarted after a brown-out that moved the offset
        name = "brown-out, clock stopped";
        calibrate(name, 1.34, LSB, 5'd18);
        #(100 * PERIOD) expect_held(5'd18, "code lost with the clock stopped");
        vin_ok = 1'b0;
        #1 expect_off("not off at once when vin_ok fell");
        analog.offset_mv = -1.87;
        #(30 * PERIOD) expect_off("not off through the brown-out");
        vin_ok = 1'b1;
        #(20 * PERIOD) expect_off("left off before the clock restarted");
        search(5'd12);
        regulate(5'd12, 3);
        #(50 * PERIOD) expect_held(5'd12, "code lost with the clock stopped again");

        // vin_ok alone holds the logic off
        name = "vin_ok low, en high, clock running";
        vin_ok = 1'b0;
        #1 expect_off("not off at once when vin_ok fell");
        repeat (20) begin
            cycle();
            expect_off("not off with vin_ok low");
        end
        vin_ok = 1'b1;
        search(5'd12);

        $display("litos_cal bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
