// ============================================================================
// spot_seq.sv: readout channel sequencer
// ============================================================================
module spot_seq #(
    parameter int SETTLE = 12
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [3:0] ts_code,
    input  logic       gain,
    output logic       pd,
    output logic       rst,
    output logic       sel,
    output logic       en,
    output logic       irst,
    output logic       smp,
    output logic       acq,
    output logic       shr,
    output logic       shs,
    output logic       rng,
    output logic       valid
);

    // ------------------------------------------------------------ phases
    typedef enum logic [1:0] {SLEEP, WAKE, READ} phase_t;

    localparam int WAKE_TICKS  = 16;
    localparam int READ_EXTRA  = SETTLE + 2;
    localparam int COUNT_BITS  = $clog2(16 + READ_EXTRA);

    // wake timing, in ticks from the start of the wake
    localparam int SMP_END     = 12;
    localparam int SEL_FIRST   = 3;
    localparam int SEL_LAST    = 13;
    localparam int RST_FIRST   = 4;
    localparam int RST_LAST    = 11;

    phase_t                phase, phase_next;
    logic [COUNT_BITS-1:0] count, count_next;
    logic                  signal, signal_next;
    logic [4:0]            window, window_next;
    logic                  first, first_next;
    logic                  rng_next;
    logic                  accept;

    // ------------------------------------------------------------ next state
    // A start is taken only in sleep. The first start of a cycle latches T_S
    // and the gain range, which then hold for the signal read too.
    assign accept = (phase == SLEEP) && start;

    always_comb begin
        phase_next  = phase;
        count_next  = count + 1'b1;
        signal_next = signal;
        window_next = window;
        first_next  = first;
        rng_next    = rng;

        case (phase)
            SLEEP: begin
                count_next = '0;
                if (accept) begin
                    phase_next = WAKE;
                    if (!signal) begin
                        window_next = {1'b0, ts_code} + 5'd1;
                        rng_next    = gain;
                    end
                end
            end

            WAKE: begin
                if (count == COUNT_BITS'(WAKE_TICKS - 1)) begin
                    phase_next = READ;
                    count_next = '0;
                    if (!signal)
                        first_next = 1'b0;
                end
            end

            READ: begin
                if (count == COUNT_BITS'(window) + COUNT_BITS'(READ_EXTRA - 1)) begin
                    phase_next  = SLEEP;
                    count_next  = '0;
                    signal_next = !signal;
                end
            end

            default: begin
                phase_next = SLEEP;
                count_next = '0;
            end
        endcase
    end

    // ------------------------------------------------------------ output decode
    // Outputs are decoded from the next state and registered with it, so every
    // line leaves a flip-flop.
    logic pd_next, rst_next, sel_next, en_next, irst_next;
    logic smp_next, acq_next, shr_next, shs_next, valid_next;
    logic hold_next;

    always_comb begin
        pd_next    = 1'b1;
        rst_next   = 1'b0;
        sel_next   = 1'b0;
        irst_next  = 1'b1;
        smp_next   = 1'b0;
        hold_next  = 1'b0;
        valid_next = valid;

        case (phase_next)
            WAKE: begin
                pd_next  = 1'b0;
                sel_next = (count_next >= COUNT_BITS'(SEL_FIRST)) && (count_next <= COUNT_BITS'(SEL_LAST));
                if (!signal_next)
                    rst_next = (count_next >= COUNT_BITS'(RST_FIRST)) && (count_next <= COUNT_BITS'(RST_LAST));
                // The sink samples in wake B, which resets no row, so VRST has
                // recovered from the last reset. Only the first wake A after
                // reset samples too, to acquire the gate before the first read.
                if (signal_next || first_next)
                    smp_next = count_next <= COUNT_BITS'(SMP_END);
            end

            READ: begin
                // PD follows one tick after the hold opens
                pd_next   = count_next == COUNT_BITS'(window_next) + COUNT_BITS'(SETTLE + 1);
                irst_next = pd_next;
                sel_next  = count_next < COUNT_BITS'(window_next);
                hold_next = (count_next >= COUNT_BITS'(window_next))
                         && (count_next <  COUNT_BITS'(window_next) + COUNT_BITS'(SETTLE));
                if (signal_next && count_next == COUNT_BITS'(window_next) + COUNT_BITS'(SETTLE))
                    valid_next = 1'b1;
            end

            default: ;
        endcase

        if (accept)
            valid_next = 1'b0;

        // The sink gate is acquired directly only in the first wake A after
        // reset; later samples update it by charge sharing.
        acq_next = smp_next && first_next && !signal_next;
        en_next  = sel_next;
        shr_next = hold_next && !signal_next;
        shs_next = hold_next && signal_next;
    end

    // ------------------------------------------------------------ registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= SLEEP;
            count  <= '0;
            signal <= 1'b0;
            window <= 5'd1;
            first  <= 1'b1;
            pd     <= 1'b1;
            rst    <= 1'b0;
            sel    <= 1'b0;
            en     <= 1'b0;
            irst   <= 1'b1;
            smp    <= 1'b0;
            acq    <= 1'b0;
            shr    <= 1'b0;
            shs    <= 1'b0;
            rng    <= 1'b0;
            valid  <= 1'b0;
        end else begin
            phase  <= phase_next;
            count  <= count_next;
            signal <= signal_next;
            window <= window_next;
            first  <= first_next;
            pd     <= pd_next;
            rst    <= rst_next;
            sel    <= sel_next;
            en     <= en_next;
            irst   <= irst_next;
            smp    <= smp_next;
            acq    <= acq_next;
            shr    <= shr_next;
            shs    <= shs_next;
            rng    <= rng_next;
            valid  <= valid_next;
        end
    end

endmodule
