module litos_cal (
    input  logic       clk,
    input  logic       en,
    input  logic       vin_ok,
    input  logic       cmp,
    output logic [4:0] trim,
    output logic       run,
    output logic       ready
);

    logic       enable;
    logic [1:0] sync;
    logic [2:0] position;
    logic       sample;
    logic       done;

    // one reset for every flop, so run and ready drop without a clock
    assign enable = en & vin_ok;

    // enable synchroniser
    always_ff @(posedge clk or negedge enable) begin
        if (!enable) sync <= 2'b00;
        else         sync <= {sync[0], 1'b1};
    end

    // successive approximation, msb first
    always_ff @(posedge clk or negedge enable) begin
        if (!enable) begin
            trim     <= 5'b10000;
            position <= 3'd4;
            sample   <= 1'b0;
            done     <= 1'b0;
        end else if (sync[1] && !done) begin
            if (!sample) begin
                trim[position] <= 1'b1;
                sample         <= 1'b1;
            end else begin
                if (cmp) trim[position] <= 1'b0;
                sample <= 1'b0;
                if (position == 3'd0) done <= 1'b1;
                else                  position <= position - 3'd1;
            end
        end
    end

    assign run   = done;
    assign ready = done;

endmodule
