// Self-checking bench of hatch_ctrl around an averaged model of the converter, its input and the sensor.
`timescale 1ns / 1ps

module loop_tb;
    parameter real CIN = 1e-9;            // input capacitor
    parameter real FILTER = 0.44e-6;      // sensor's VIN input filter, R x C

    localparam real C_FLY = 50e-12;       // both flying capacitors
    localparam real TAU_WINDOW = 63e-9;   // small segment's packet time constant
    localparam real BAND = 30e-3;         // closed-loop limit around the pair
    localparam int  LAST = 4;             // decisions the figure covers
    localparam int  PERIODS = 3000;       // clock periods of a case
    localparam int  ACQUIRE = 160;        // clock periods from release to VIN held: wait, halving, 3 decisions
    localparam int  RECOVER = 320;        // clock periods from a source step to VIN held, attack included

    logic sck = 0, pd = 0, cmp = 0, force_level = 0;
    logic [5:0] lvl = '0;
    logic [5:0] fc;
    logic [1:0] wc, seg;
    logic acq;

    hatch_ctrl dut (.*);

    // CORNERS
    // Oscillator law f = F0 x STEP^FC fitted to the oscillator bench at FC 0 or 27 and FC 63, and
    // the pair; index 0 typical, 1 slow, 2 fast
    real f0[3]   = '{0.134e6, 0.053e6, 0.276e6};
    real step[3] = '{1.098, 1.088, 1.096};
    real pair[3] = '{0.60, 0.55, 0.65};
    real stor[3] = '{1.10, 1.00, 1.20};
    string name[3] = '{"typical", "slow", "fast"};

    // PLANT
    // Averaged doubler: input current 2 eta C_fly f (2 VIN - VSTORE), eta = 1 when continuous and
    // 1 - exp(-d T / TAU_WINDOW) in a window of d = 5, 10 or 20 % of T. VIN and the sensor's
    // filtered input move exactly over each clock period at the period's codes.
    int  corner;
    real offset = 0.0;                    // sensor trip error
    real power, vin, vfilter, vstore, voc, rsource;

    function automatic real frequency(input logic [5:0] code);
        return f0[corner] * (step[corner] ** code);
    endfunction

    function automatic real efficiency(input logic [1:0] window, input real period);
        real fraction;
        case (window)
            2'b01:   fraction = 0.05;
            2'b10:   fraction = 0.10;
            2'b11:   fraction = 0.20;
            default: return 1.0;
        endcase
        return 1.0 - $exp(-fraction * period / TAU_WINDOW);
    endfunction

    task automatic set_source(input real watts);
        power = watts;
        voc = 2.0 * pair[corner];
        rsource = pair[corner] * pair[corner] / watts;
        vstore = stor[corner];
    endtask

    // one clock period at the present codes
    real period_s;
    task automatic advance();
        real f, g, target, tau;
        f = frequency(fc);
        period_s = 1.0 / f;
        g = 4.0 * efficiency(wc, period_s) * C_FLY * f;
        target = (voc / rsource + g * vstore / 2.0) / (1.0 / rsource + g);
        tau = CIN / (1.0 / rsource + g);
        vin = target + (vin - target) * $exp(-period_s / tau);
        vfilter = vin + (vfilter - vin) * $exp(-period_s / FILTER);
    endtask

    // PRESCALER AND SENSOR
    // SCK every 4 clock periods while acquiring and every 16 once tracking; the comparator decides
    // two periods before the SCK edge that reads it.
    int phase_count = 0, clock_periods = 0;
    logic decision_next = 0, sck_seen = 0;
    task automatic clock();
        int ratio;
        ratio = acq ? 4 : 16;
        advance();
        clock_periods++;
        phase_count++;
        if (phase_count % ratio == ratio - 2) decision_next = (vfilter > pair[corner] + offset);
        if (phase_count % ratio == 0) begin
            phase_count = 0;
            cmp = decision_next;
            sck_seen = 1;
            #1 sck = 1;
            #1 sck = 0;
        end else #2;
    endtask

    // CHECKS
    int failures = 0, misses = 0, attacks = 0;
    real worst[$];

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s", what);
    endtask

    task automatic release_at(input real start);
        pd = 1;
        #2 vin = start;
        vfilter = start;
        phase_count = 0;
        clock_periods = 0;
        #2 pd = 0;
    endtask

    // Runs the clock for a number of periods and returns the worst deviation over each decision,
    // the first period from which VIN stays inside the band, and the attacks after it.
    int settled_period, jumps, fired;
    real deviation;
    task automatic run(input int periods, input int decisions_after);
        real span;
        int  inside_since;
        logic [1:0] last_phase;
        span = 0.0;
        inside_since = -1;
        jumps = 0;
        fired = 0;
        worst.delete();
        last_phase = dut.phase;
        for (int i = 0; i < periods; i++) begin
            clock();
            if ($abs(vin - pair[corner]) > span) span = $abs(vin - pair[corner]);
            if (sck_seen) begin
                sck_seen = 0;
                if (!acq) worst.push_back(span);
                span = 0.0;
            end
            if ($abs(vin - pair[corner]) > BAND) inside_since = -1;
            else if (inside_since < 0) inside_since = clock_periods;
            if (dut.phase == dut.WAIT && last_phase == dut.TRACK) begin
                fired++;
                if (inside_since >= 0) jumps++;
            end
            last_phase = dut.phase;
        end
        settled_period = inside_since;
        deviation = 0.0;
        for (int k = worst.size() - LAST; k < worst.size(); k++)
            if (k >= 0 && worst[k] > deviation) deviation = worst[k];
    endtask

    task automatic report(input string label, input int budget, input bit listed_miss);
        string verdict;
        bit bad;
        bad = (worst.size() < LAST) || (deviation > BAND) || (settled_period < 0)
              || (settled_period > budget) || (jumps != 0);
        verdict = !bad ? "ok" : listed_miss ? "MISS (listed)" : "FAIL";
        $display("%-28s %-8s settled at period %5d (budget %3d), level %2d, fc %2d, deviation %5.1f mV, attacks %0d, %0d after settling: %s",
                 label, name[corner], settled_period, budget, dut.level, fc, deviation * 1e3, fired, jumps, verdict);
        if (bad) begin
            failures++;
            if (listed_miss) misses++;
        end
        attacks += jumps;
    endtask

    // LISTED MISSES
    // At typical and fast 40 uW falls between the windowed band's top levels, whose 20 % window
    // passes a third of a packet at 7 MHz, and the first continuous level: no level holds VIN
    // within 30 mV there with the level table as it stands.
    function automatic bit band_edge(input real watts);
        return watts > 20e-6 && corner != 1;
    endfunction

    // ACQUISITION FROM RELEASE, CIN AT ITS OPERATING POINT
    real powers[4] = '{2e-6, 3e-6, 10e-6, 40e-6};
    real trips[2] = '{-6e-3, 16e-3};
    initial begin
        for (corner = 0; corner < 3; corner++) begin
            foreach (powers[p]) begin
                set_source(powers[p]);
                release_at(pair[corner]);
                run(PERIODS, 0);
                report($sformatf("acquire %0.0f uW", powers[p] * 1e6), ACQUIRE, band_edge(powers[p]));
            end

            // SOURCE STEP FROM 2 TO 40 UW, SETTLED AT 2 UW FIRST
            set_source(2e-6);
            release_at(pair[corner]);
            run(PERIODS, 0);
            set_source(40e-6);
            clock_periods = 0;
            run(PERIODS, 0);
            report("step 2 to 40 uW", RECOVER, band_edge(40e-6));

            // WAKE FROM THE OPEN-CIRCUIT VOLTAGE AT 10 UW
            set_source(10e-6);
            release_at(voc);
            run(PERIODS, 0);
            report("wake from Voc, 10 uW", ACQUIRE, 1'b0);
        end

        // SENSOR TRIP ERROR AT THE ENDS OF THE MISMATCH RUNS
        corner = 0;
        foreach (trips[k]) begin
            offset = trips[k];
            set_source(10e-6);
            release_at(pair[corner]);
            run(PERIODS, 0);
            report($sformatf("acquire 10 uW, trip %+0.0f mV", offset * 1e3), ACQUIRE, 1'b0);
        end
        offset = 0.0;

        // RAILS
        corner = 0;
        set_source(10e-6);
        release_at(pair[corner]);
        force cmp = 1'b0;
        repeat (200) clock();
        if (dut.level !== 6'd0) fail($sformatf("CMP held at 0: level %0d", dut.level));
        force cmp = 1'b1;
        repeat (400) clock();
        if (dut.level !== 6'(dut.TOP)) fail($sformatf("CMP held at 1: level %0d", dut.level));
        release cmp;

        // OVERRIDE
        force_level = 1;
        lvl = 6'd12;
        #10 if (dut.active !== 6'd12 || acq !== 1'b0) fail("FORCE with LVL 12");
        lvl = 6'd63;
        #10 if (dut.active !== 6'(dut.TOP)) fail("FORCE with LVL above the top");
        force_level = 0;

        $display("attacks = %0d", attacks);
        $display("misses = %0d", misses);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
