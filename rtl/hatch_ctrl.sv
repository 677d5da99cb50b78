// Tracking controller that steps the HATCH level on the sensor's decisions.
`timescale 1ns / 1ps

module hatch_ctrl #(
    parameter int TOP = 59,          // highest level: continuous, full switch
    parameter int RELEASE = 22,      // level from power-down, near the 10 uW level at typical
    parameter int ATTACK_LEVEL = 55, // at or above every corner's 40 uW level
    parameter int ATTACK = 8,        // CMP = 1 decisions in a row, while tracking, that attack
    parameter int SETTLE = 4,        // SCK periods of the wait after release or an attack
    parameter int SPACING = 4        // SCK periods between decisions while acquiring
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

    // While acquiring the prescaler gives SCK every 4 clock periods, and once tracking every 16,
    // where each SCK is a decision. SPACING = 4 keeps the halving decisions 16 clock periods apart,
    // three of VIN's time constants at Cin = 1 nF; a smaller Cin allows a smaller SPACING.
    // Halving ends once the step reaches 2, as a step of 1 is a tracking decision. A tracking run
    // of ones longer than the last halving step's error (2 levels) plus the decision's latency
    // is an attack. After an attack the halving never rises above the attack level, since a
    // source strong enough to need more is met by tracking.
    localparam logic [4:0] FIRST_STEP = 5'd16;
    initial assert (RELEASE < TOP && ATTACK_LEVEL < TOP && ATTACK > 4 && ATTACK < 16);
    initial assert (SETTLE > 0 && SETTLE < 16 && SPACING > 0 && SPACING < 16);

    // RESET RELEASE
    logic [1:0] release_sync;
    always_ff @(posedge sck or posedge pd)
        if (pd) release_sync <= 2'b00;
        else    release_sync <= {release_sync[0], 1'b1};

    wire running = release_sync[1];

    // SEQUENCE
    typedef enum logic [1:0] {WAIT, HALVE, TRACK} phase_t;
    phase_t     phase;
    logic [5:0] level;
    logic [4:0] step;                // halving step
    logic       downward;            // halving after an attack stays at or below the attack level
    logic [3:0] count;               // SCK periods into the wait or the decision
    logic [3:0] ones;                // CMP = 1 run while tracking

    wire [6:0] raised  = {1'b0, level} + {2'b0, step};
    wire [6:0] lowered = {1'b0, level} - {2'b0, step};
    wire [5:0] up      = (raised > 7'(TOP)) ? 6'(TOP) : raised[5:0];
    wire [5:0] down    = lowered[6] ? 6'd0 : lowered[5:0];
    wire       decide  = (phase == TRACK) || (count == 4'(SPACING - 1));

    always_ff @(posedge sck or posedge pd) begin
        if (pd) begin
            phase    <= WAIT;
            level    <= 6'(RELEASE);
            step     <= FIRST_STEP;
            downward <= 1'b0;
            count    <= '0;
            ones     <= '0;
        end else if (!running) begin
            phase    <= WAIT;
            level    <= 6'(RELEASE);
            step     <= FIRST_STEP;
            downward <= 1'b0;
            count    <= '0;
            ones     <= '0;
        end else begin
            case (phase)
                WAIT: begin
                    count <= (count == 4'(SETTLE - 1)) ? 4'd0 : count + 4'd1;
                    if (count == 4'(SETTLE - 1)) phase <= HALVE;
                end

                HALVE: begin
                    count <= decide ? 4'd0 : count + 4'd1;
                    if (decide) begin
                        if (cmp)   level <= (downward && up > 6'(ATTACK_LEVEL)) ? 6'(ATTACK_LEVEL) : up;
                        else       level <= down;
                        step <= step >> 1;
                        if (step == 5'd2) begin
                            phase    <= TRACK;
                            downward <= 1'b0;
                            ones     <= '0;
                        end
                    end
                end

                default: begin
                    if (cmp && ones == 4'(ATTACK - 1) && level < 6'(ATTACK_LEVEL)) begin
                        phase    <= WAIT;
                        level    <= 6'(ATTACK_LEVEL);
                        step     <= FIRST_STEP;
                        downward <= 1'b1;
                        count    <= '0;
                        ones     <= '0;
                    end else if (cmp) begin
                        if (level != 6'(TOP)) level <= level + 6'd1;
                        if (ones != 4'(ATTACK - 1)) ones <= ones + 4'd1;
                    end else begin
                        if (level != 6'd0) level <= level - 6'd1;
                        ones <= '0;
                    end
                end
            endcase
        end
    end

    assign acq = (phase != TRACK) && !force_level;

    // LEVEL TABLE
    // Levels 0 to 39 are windowed on the small output segment, FC = level + 4; levels 40 to
    // TOP run continuous on the full switch, FC = level + 4 up to 63. WC 11 aims at 20 % of T,
    // but the window stage gives about 8 % at FC 32 at typical, and at slow its windows shut
    // as the clock rises.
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
