// Tracking controller that steps the HATCH level on the sensor's decisions.
`timescale 1ns / 1ps

module hatch_ctrl #(
    parameter int TOP = 59,          // highest level: continuous, full switch, FC 63
    parameter int ATTACK = 12        // CMP = 1 decisions in a row, while tracking, that jump to TOP
) (
    input  logic       sck,
    input  logic       pd,
    input  logic       cmp,
    input  logic       force_level,
    input  logic [5:0] lvl,
    output logic [5:0] fc,
    output logic [1:0] wc,
    output logic [1:0] seg,
    output logic       acq
);

    // After release and after an attack the level waits at TOP until VIN first falls below its
    // pair (CMP = 0), at most WAIT_MAX decisions, because VIN starts at the open-circuit voltage and
    // any halving step taken before it has come down ends near the top. Halving then ends within a
    // few levels of the held one, and tracking climbs back with at most ACQUIRE_ERROR +
    // LATENCY_MAX ones in a row. ATTACK must exceed that, or a settled loop jumps to TOP with a
    // constant source.
    localparam int WAIT_MAX = 8;
    localparam int LATENCY_MAX = 2;
    localparam int ACQUIRE_ERROR = 8;
    localparam logic [5:0] FIRST_STEP = 6'd32;
    initial assert (ATTACK > ACQUIRE_ERROR + LATENCY_MAX);
    initial assert (ATTACK <= 16 && WAIT_MAX < 16 && TOP < 64);

    // RESET RELEASE
    logic [1:0] release_sync;
    always_ff @(posedge sck or posedge pd)
        if (pd) release_sync <= 2'b00;
        else    release_sync <= {release_sync[0], 1'b1};

    wire running = release_sync[1];

    // LEVEL COUNTER
    logic [5:0] level;
    logic [5:0] step;                // halving step; 0 once tracking
    logic [3:0] ones;                // CMP = 1 run length: waiting at TOP, or tracking

    wire [6:0] raised  = {1'b0, level} + {1'b0, (step != 6'd0) ? step : 6'd1};
    wire [6:0] lowered = {1'b0, level} - {1'b0, (step != 6'd0) ? step : 6'd1};
    wire [5:0] up      = (raised > 7'(TOP)) ? 6'(TOP) : raised[5:0];
    wire [5:0] down    = lowered[6] ? 6'd0 : lowered[5:0];

    always_ff @(posedge sck or posedge pd) begin
        if (pd) begin
            level <= 6'(TOP);
            step  <= FIRST_STEP;
            ones  <= '0;
        end else if (!running) begin
            level <= 6'(TOP);
            step  <= FIRST_STEP;
            ones  <= '0;
        end else if (step == FIRST_STEP && cmp && ones != 4'(WAIT_MAX - 1)) begin
            // waiting for VIN to come down from the open-circuit voltage
            ones <= ones + 4'd1;
        end else if (step == FIRST_STEP && cmp) begin
            // VIN stays above its pair at TOP: nothing to acquire
            step <= 6'd0;
            ones <= '0;
        end else if (step != 6'd0) begin
            // halving; the attack counter is masked
            level <= cmp ? up : down;
            step  <= step >> 1;
            ones  <= '0;
        end else if (cmp) begin
            if (level == 6'(TOP)) begin
                ones  <= '0;         // saturated: nothing to attack
            end else if (ones == 4'(ATTACK - 1)) begin
                level <= 6'(TOP);
                step  <= FIRST_STEP;
                ones  <= '0;
            end else begin
                level <= up;
                ones  <= ones + 4'd1;
            end
        end else begin
            level <= down;
            ones  <= '0;
        end
    end

    assign acq = (step != 6'd0) && !force_level;

    // LEVEL TABLE
    // Levels 0 to 39 are windowed (20 % of T) on the small output segment, FC = level + 4;
    // levels 40 to TOP run continuous on the full switch, FC = level + 4 up to 63.
    logic [5:0] active;
    always_comb begin
        if (force_level) active = (lvl > 6'(TOP)) ? 6'(TOP) : lvl;
        else             active = level;
    end

    always_comb begin
        fc = active + 6'd4;
        if (active < 6'd40) begin
            wc  = 2'b11;
            seg = 2'b01;
        end else begin
            wc  = 2'b00;
            seg = 2'b11;
        end
    end

endmodule
