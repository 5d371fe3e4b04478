`timescale 1ns / 1ps

module litos_cal_tb;

    localparam int PERIOD = 1000;

    logic       clk;
    logic       en;
    logic       vin_ok;
    logic       cmp;
    logic [4:0] target;
    logic [4:0] trim;
    logic       run;
    logic       ready;
    logic       checking;

    int failures        = 0;
    int unknown_outputs = 0;

    litos_cal dut (
        .clk    (clk),
        .en     (en),
        .vin_ok (vin_ok),
        .cmp    (cmp),
        .trim   (trim),
        .run    (run),
        .ready  (ready)
    );

    // comparator, high while the code is above the target
    assign cmp = trim > target;

    always @(trim, run, ready, checking) begin
        if (checking === 1'b1 && (^{trim, run, ready}) === 1'bx) begin
            unknown_outputs++;
            $display("%0t: unknown output trim=%b run=%b ready=%b", $time, trim, run, ready);
        end
    end

    task automatic expect_that(input logic condition, input string message);
        if (condition !== 1'b1) begin
            failures++;
            $display("%0t: FAIL %s (trim=%b run=%b ready=%b)", $time, message, trim, run, ready);
        end
    endtask

    task automatic clock_cycles(input int count);
        repeat (count) begin
            #(PERIOD / 4) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 4);
        end
    endtask

    task automatic expect_off(input string message);
        expect_that(trim === 5'b10000 && run === 1'b0 && ready === 1'b0, message);
    endtask

    task automatic calibrate(input logic [4:0] code);
        target = code;
        en = 1'b1;
        clock_cycles(11);
        expect_that(ready === 1'b0 && run === 1'b0, $sformatf("ready early for target %0d", code));
        clock_cycles(1);
        expect_that(ready === 1'b1 && run === 1'b1, $sformatf("not ready for target %0d", code));
        expect_that(trim === code, $sformatf("found %0d for target %0d", trim, code));
    endtask

    initial begin
        // power-up, flops unknown and no clock
        clk      = 1'b0;
        target   = 5'd18;
        checking = 1'b0;
        #10;
        en     = 1'b0;
        vin_ok = 1'b0;
        #10;
        expect_off("no async reset at power-up");
        checking = 1'b1;

        vin_ok = 1'b1;
        #100;
        calibrate(5'd18);

        // every target code
        for (int code = 0; code < 32; code++) begin
            en = 1'b0;
            #1;
            expect_off($sformatf("off before target %0d", code));
            clock_cycles(2);
            expect_off("clocks while off");
            calibrate(5'(code));
            clock_cycles(4);
            expect_that(trim === 5'(code) && ready === 1'b1, "code lost in regulate");
        end

        // en falls in regulate with the clock stopped
        #(10 * PERIOD);
        en = 1'b0;
        #1;
        expect_off("en low in regulate without a clock");

        // vin_ok falls in regulate with the clock stopped
        calibrate(5'd7);
        #(10 * PERIOD);
        vin_ok = 1'b0;
        #1;
        expect_off("vin_ok low in regulate without a clock");
        vin_ok = 1'b1;
        en = 1'b0;
        #100;

        // en falls mid-search, then the search restarts
        target = 5'd18;
        en = 1'b1;
        clock_cycles(5);
        expect_that(trim === 5'b11000, "bit 3 not on trial");
        en = 1'b0;
        #1;
        expect_off("en low mid-search");
        #(2 * PERIOD);
        calibrate(5'd18);

        // vin_ok alone holds the logic off
        en = 1'b0;
        vin_ok = 1'b0;
        #1;
        en = 1'b1;
        clock_cycles(14);
        expect_off("running without vin_ok");
        vin_ok = 1'b1;
        calibrate(5'd25);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
