`timescale 1ns / 1ps

module litos_cal_analog #(
    parameter int SETTLE = 300
) (
    input  logic [4:0] trim,
    input  logic       run,
    input  logic       loop,
    output logic       cmp
);

    real offset_mv = 0.0;
    real lsb_mv    = 0.5;

    function automatic real trimmed_mv(input logic [4:0] code);
        return offset_mv - ($itor(code) - 16.0) * lsb_mv;
    endfunction

    // The offset falls as the code rises, so a negative trimmed offset means the
    // code on trial is above the null and the search must clear its bit. Exactly
    // zero reads low.
    function automatic logic above_null(input logic [4:0] code);
        return trimmed_mv(code) < 0.0;
    endfunction

    // while run is high the amplifier closes the loop and cmp follows it
    assign #SETTLE cmp = run === 1'b1 ? loop
                       : $isunknown({trim, run}) ? 1'bx
                       : offset_mv - ($itor(trim) - 16.0) * lsb_mv < 0.0;

endmodule
