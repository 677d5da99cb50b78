// Prints the controller's level table through the FORCE/LVL override.
`timescale 1ns / 1ps

module table_tb;
    logic sck = 0, pd = 0, cmp = 0, force_level = 1;
    logic [5:0] lvl = '0;
    logic [5:0] fc;
    logic [1:0] wc, seg;
    logic acq;

    hatch_ctrl dut (.*);

    initial begin
        for (int level = 0; level < 64; level++) begin
            lvl = 6'(level);
            #10 $display("%0d %0d %0d %0d", level, fc, wc, seg);
        end
        $finish;
    end
endmodule
