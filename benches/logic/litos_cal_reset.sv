`timescale 1ns / 1ps

module litos_cal_reset;

    localparam int PERIOD = 1000;
    localparam int UNITS  = 3;

    // every input starts unknown, so every flop does too
    logic                  clk;
    logic [UNITS-1:0]      en;
    logic [UNITS-1:0]      vin_ok;
    logic [UNITS-1:0]      cmp;
    logic [UNITS-1:0][4:0] trim;
    logic [UNITS-1:0]      run;
    logic [UNITS-1:0]      ready;
    logic                  checking = 1'b0;

    int unknown_outputs = 0;

    string reset_by [UNITS] = '{"en", "vin_ok", "en and vin_ok"};

    for (genvar index = 0; index < UNITS; index++) begin : unit
        litos_cal dut (
            .clk    (clk),
            .en     (en[index]),
            .vin_ok (vin_ok[index]),
            .cmp    (cmp[index]),
            .trim   (trim[index]),
            .run    (run[index]),
            .ready  (ready[index])
        );

        litos_cal_analog analog (
            .trim (trim[index]),
            .run  (run[index]),
            .loop (1'b0),
            .cmp  (cmp[index])
        );
    end

    task automatic sample(input string moment);
        for (int index = 0; index < UNITS; index++) begin
            if ($isunknown({trim[index], run[index], ready[index]})) begin
                unknown_outputs++;
                $display("UNKNOWN unit reset by %s, %s, at %0d ns (trim %b run %b ready %b)",
                         reset_by[index], moment, $time, trim[index], run[index], ready[index]);
            end
        end
    endtask

    always @(trim, run, ready)
        if (checking) sample("on a change");

    task automatic cycle(input string moment);
        #(PERIOD / 4) if (checking) sample({moment, ", clock low"});
        #(PERIOD / 4) clk = 1'b1;
        #(PERIOD / 4) if (checking) sample({moment, ", clock high"});
        #(PERIOD / 4) clk = 1'b0;
    endtask

    initial begin
        unit[0].analog.offset_mv = 1.34;
        unit[1].analog.offset_mv = -7.8;
        unit[2].analog.offset_mv = 25.0;

        // uninitialised start, clocked with unknown inputs
        #100 clk = 1'b0;
        repeat (3) cycle("before the reset");

        // reset with the clock low
        en[0]     = 1'b0;
        vin_ok[1] = 1'b0;
        en[2]     = 1'b0;
        vin_ok[2] = 1'b0;
        #1;
        checking = 1'b1;
        sample("at once after the reset");
        repeat (10) cycle("reset held");

        // search and regulate
        vin_ok[0] = 1'b1;
        en[1]     = 1'b1;
        #(PERIOD / 4);
        en     = '1;
        vin_ok = '1;
        repeat (20) cycle("search and regulate");

        // reset by the other input with the clock high, released on a clock edge
        #(PERIOD / 2) clk = 1'b1;
        #(PERIOD / 4);
        vin_ok[0] = 1'b0;
        en[1]     = 1'b0;
        en[2]     = 1'b0;
        #1 sample("at once after the second reset");
        #(PERIOD / 4 - 1) clk = 1'b0;
        repeat (5) cycle("second reset held");
        #(PERIOD / 2);
        clk    = 1'b1;
        en     = '1;
        vin_ok = '1;
        #(PERIOD / 2) clk = 1'b0;
        repeat (20) cycle("second search and regulate");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
