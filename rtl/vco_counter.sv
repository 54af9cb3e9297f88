// Divided-clock window counter

// The co-simulation with ngspice steps Icarus in units of the time precision,
// so keep it at 1 ps to place DIV edges finely.
`timescale 1ns / 1ps

module vco_counter (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic [3:0]  win,
    input  logic        div,
    output logic [15:0] count,
    output logic        done,
    output logic        overflow
);

    localparam logic [2:0] IDLE    = 3'd0;
    localparam logic [2:0] CLEAR   = 3'd1;
    localparam logic [2:0] ARM     = 3'd2;
    localparam logic [2:0] WINDOW  = 3'd3;
    localparam logic [2:0] CLOSING = 3'd4;

    localparam logic [14:0] TIMEOUT_LAST = 15'd7;

    logic [1:0]  ref_reset_sync;
    logic [1:0]  div_reset_sync;
    logic        ref_rst_n;
    logic        div_clear_n;

    logic [1:0]  start_sync;
    logic        start_last;
    logic        start_edge;

    logic [2:0]  phase;
    logic [3:0]  win_held;
    logic [14:0] ticks;
    logic [14:0] window_last;
    logic        clear;
    logic        gate;

    logic [1:0]  gate_sync;
    logic [1:0]  back_sync;
    logic        back_last;
    logic        back_fell;

    // Release reset in each domain
    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) ref_reset_sync <= 2'b00;
        else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

    always_ff @(posedge div or negedge rst_n)
        if (!rst_n) div_reset_sync <= 2'b00;
        else        div_reset_sync <= {div_reset_sync[0], 1'b1};

    assign ref_rst_n = ref_reset_sync[1];

    // The clear from a new START is released asynchronously to DIV. That is
    // safe because gate_sync is held low through it, so each flop under the
    // clear has its next value equal to its present value when it lets go.
    assign div_clear_n = div_reset_sync[1] & ~clear;

    // Detect the START edge
    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) {start_last, start_sync} <= 3'b000;
        else            {start_last, start_sync} <= {start_sync, start};

    assign start_edge = start_sync[1] & ~start_last;

    // Return the DIV-domain gate
    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) {back_last, back_sync} <= 3'b000;
        else            {back_last, back_sync} <= {back_sync, gate_sync[1]};

    assign back_fell = back_last & ~back_sync[1];

    // Sequence the window
    assign window_last = 15'((16'd1 << win_held) - 16'd1);

    always_ff @(posedge clk_ref or negedge ref_rst_n)
        if (!ref_rst_n) begin
            phase    <= IDLE;
            win_held <= 4'd0;
            ticks    <= 15'd0;
            clear    <= 1'b0;
            gate     <= 1'b0;
            done     <= 1'b0;
        end else begin
            case (phase)
                IDLE:
                    if (start_edge) begin
                        phase    <= CLEAR;
                        win_held <= win;
                        clear    <= 1'b1;
                        done     <= 1'b0;
                    end
                CLEAR: begin
                    phase <= ARM;
                    clear <= 1'b0;
                end
                ARM: begin
                    phase <= WINDOW;
                    ticks <= 15'd0;
                    gate  <= 1'b1;
                end
                WINDOW:
                    if (ticks == window_last) begin
                        phase <= CLOSING;
                        ticks <= 15'd0;
                        gate  <= 1'b0;
                    end else begin
                        ticks <= ticks + 15'd1;
                    end
                CLOSING:
                    // A gate fall seen here belongs to this window, because a
                    // stale one from a DIV that stopped mid-window has come
                    // back before the window closes.
                    if (back_fell || ticks == TIMEOUT_LAST) begin
                        phase <= IDLE;
                        done  <= 1'b1;
                    end else begin
                        ticks <= ticks + 15'd1;
                    end
                default:
                    phase <= IDLE;
            endcase
        end

    // Count DIV edges while the gate is open
    always_ff @(posedge div or negedge div_clear_n)
        if (!div_clear_n) begin
            gate_sync <= 2'b00;
            count     <= 16'd0;
            overflow  <= 1'b0;
        end else begin
            gate_sync <= {gate_sync[0], gate};
            if (gate_sync[1]) begin
                if (count == 16'hffff) overflow <= 1'b1;
                else                   count    <= count + 16'd1;
            end
        end

endmodule
