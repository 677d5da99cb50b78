// Reset test of hatch_ctrl: every output known through power-down, release and running.
`timescale 1ns / 1ps

module reset_tb;
    logic sck = 0, pd = 0, cmp = 0, force_level = 0;
    logic [5:0] lvl = '0;
    logic [5:0] fc;
    logic [1:0] wc, seg;
    logic acq;
    int unknown = 0, samples = 0;
    int unsigned seed = 32'd20261222;

    hatch_ctrl dut (.*);

    always #500 sck = ~sck;

    task automatic sample();
        samples++;
        if ((^{fc, wc, seg, acq}) === 1'bx) unknown++;
    endtask

    initial begin
        // power-up with power-down asserted, as the macro starts
        #1 pd = 1;
        repeat (4) begin
            #250 sample();
        end

        // release, then random decisions on both edges of FORCE
        @(negedge sck) pd = 0;
        for (int cycle = 0; cycle < 400; cycle++) begin
            @(negedge sck);
            cmp = $urandom(seed) % 2;
            seed = seed + 1;
            if (cycle == 200) force_level = 1;
            if (cycle == 300) force_level = 0;
            lvl = 6'(cycle % 64);
            #100 sample();
        end

        // power-down again while running
        #3 pd = 1;
        #10 sample();
        $display("samples = %0d", samples);
        $display("x_outputs = %0d", unknown);
        $finish;
    end
endmodule
