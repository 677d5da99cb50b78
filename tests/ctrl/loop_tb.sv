// Behavioural loop around hatch_ctrl: CMP = (VIN above its pair), VIN settling toward the level's own value.
`timescale 1ns / 1ps

module loop_tb;
    parameter int SETTLE_PCT = 100;  // share of its step that VIN settles within one decision
    localparam int LATENCY = (SETTLE_PCT >= 100) ? 0 : (SETTLE_PCT >= 50) ? 1 : 2;
    localparam int SETTLE_MAX = 24;  // decisions from release: six halving steps, then tracking
    localparam int HOLD = 200;       // decisions watched after settling

    logic sck = 0, pd = 0, cmp = 0, force_level = 0;
    logic [5:0] lvl = '0;
    logic [5:0] fc;
    logic [1:0] wc, seg;
    logic acq;
    int failures = 0;
    int target = 0;

    hatch_ctrl dut (.*);

    always #4000 sck = ~sck;

    // PLANT
    // VIN, in levels above its pair, settles toward target - level - 1/2; it starts far above, at
    // the open-circuit voltage. A tracking decision lasts four acquiring ones (the prescaler
    // divides by 16, not 4). With SETTLE_PCT = 100 this is CMP = (level < target).
    real vin = 100.0;
    real settle;
    always @(posedge sck) begin
        #1 settle = acq ? SETTLE_PCT / 100.0 : 1.0 - (1.0 - SETTLE_PCT / 100.0) ** 4;
        vin = pd ? 100.0 : vin + settle * (target - int'(dut.active) - 0.5 - vin);
    end
    always @(negedge sck) if (!pd) cmp <= (vin > 0.0);

    // ATTACKS
    // An attack reloads the halving step while tracking.
    int attacks = 0;
    always @(posedge sck) if (!pd && dut.running && dut.step == 6'd0 && cmp && dut.ones == 4'(dut.ATTACK - 1)
                              && dut.level != 6'(dut.TOP)) attacks++;

    // CHECKS
    task automatic expect_level(input int want, input string what);
        if (dut.active !== 6'(want)) begin
            failures++;
            $display("FAIL %s: level %0d, expected %0d", what, dut.active, want);
        end
    endtask

    task automatic reset_and_release();
        #1 pd = 1;
        repeat (3) @(posedge sck);
        if ((^{fc, wc, seg, acq}) === 1'bx) begin
            failures++;
            $display("FAIL reset: unknown output fc %b wc %b seg %b acq %b", fc, wc, seg, acq);
        end
        expect_level(dut.TOP, "power-down level");
        if (acq !== 1'b1) begin
            failures++;
            $display("FAIL reset: acq %b, expected 1", acq);
        end
        @(negedge sck) pd = 0;
    endtask

    int settled_at, span_low, span_high, equilibrium, worst_settle = 0, worst_span = 0;
    int total_attacks = 0;
    initial begin
        // EVERY TARGET FROM RELEASE
        for (target = 0; target <= dut.TOP + 1; target++) begin
            equilibrium = (target > dut.TOP) ? dut.TOP : target;
            reset_and_release();
            attacks = 0;
            settled_at = -1;
            span_low = 63;
            span_high = 0;
            for (int cycle = 0; cycle < SETTLE_MAX + HOLD; cycle++) begin
                @(posedge sck);
                #1;
                if (settled_at < 0 && !acq && int'(dut.active) >= equilibrium - 1 - LATENCY
                    && int'(dut.active) <= equilibrium + LATENCY) settled_at = cycle;
                if (settled_at >= 0 && cycle > settled_at + 2 * LATENCY + 2) begin
                    if (dut.active < span_low) span_low = dut.active;
                    if (dut.active > span_high) span_high = dut.active;
                end
            end
            if (settled_at < 0 || settled_at > SETTLE_MAX) begin
                failures++;
                $display("FAIL target %0d: settled at decision %0d", target, settled_at);
            end
            total_attacks += attacks;
            if (attacks != 0) begin
                failures++;
                $display("FAIL target %0d: %0d attacks with a constant target", target, attacks);
            end
            if (span_high - span_low > 2 * LATENCY + 2) begin
                failures++;
                $display("FAIL target %0d: settled span %0d..%0d", target, span_low, span_high);
            end
            if (settled_at > worst_settle) worst_settle = settled_at;
            if (span_high - span_low > worst_span) worst_span = span_high - span_low;
        end

        // ATTACK AFTER A SOURCE STEP
        target = 10;
        reset_and_release();
        repeat (SETTLE_MAX + 10) @(posedge sck);
        target = dut.TOP + 1;
        repeat (dut.ATTACK + 2) @(posedge sck);
        #1 if (!acq && dut.active != dut.TOP) begin
            failures++;
            $display("FAIL no attack after a step to the top: level %0d", dut.active);
        end

        // RAILS
        force cmp = 1'b0;
        repeat (2 * (dut.TOP + 1)) @(posedge sck);
        #1 expect_level(0, "CMP held at 0");
        force cmp = 1'b1;
        repeat (2 * (dut.TOP + 1)) @(posedge sck);
        #1 expect_level(dut.TOP, "CMP held at 1");
        release cmp;

        // OVERRIDE
        force_level = 1;
        lvl = 6'd12;
        #10 expect_level(12, "FORCE with LVL 12");
        if (fc !== 6'd16 || wc !== 2'b11 || seg !== 2'b01 || acq !== 1'b0) begin
            failures++;
            $display("FAIL table at level 12: fc %0d wc %b seg %b acq %b", fc, wc, seg, acq);
        end
        lvl = 6'd63;
        #10 expect_level(dut.TOP, "FORCE with LVL above the top");
        if (fc !== 6'd63 || wc !== 2'b00 || seg !== 2'b11) begin
            failures++;
            $display("FAIL table at the top: fc %0d wc %b seg %b", fc, wc, seg);
        end

        $display("settled_decisions = %0d", worst_settle);
        $display("settled_span = %0d", worst_span);
        $display("attacks = %0d", total_attacks);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
