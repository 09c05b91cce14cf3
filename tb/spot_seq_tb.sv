// ============================================================================
// spot_seq_tb.sv: sequencer against its reference model
// ============================================================================
`timescale 1ns / 1ps

module spot_seq_tb;

    localparam int  SETTLE     = 12;
    localparam real PERIOD     = 125.0;
    localparam int  CYCLES     = 3000;
    localparam int  TICK_LIMIT = 2000000;
    localparam int  SHOWN      = 10;

    // ------------------------------------------------------------ device
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [3:0] ts_code = 4'd7;
    logic       gain = 1'b0;
    logic       pd, rst, sel, en, irst, smp, acq, shr, shs, rng, valid;

    spot_seq #(.SETTLE(SETTLE)) dut (.*);

    always #(PERIOD / 2) clk = !clk;

    // ------------------------------------------------------------ reference model
    // One tick is the clock period after a rising edge. The model holds the
    // phase and the tick within it, and derives every output from those.
    typedef enum {ASLEEP, WAKING, READING} stage_t;

    stage_t   stage;
    int       tick;
    bit       second;
    int       window;
    bit       range_high;
    bit       fresh;
    bit       ready;

    task automatic model_reset();
        stage      = ASLEEP;
        tick       = 0;
        second     = 1'b0;
        window     = 1;
        range_high = 1'b0;
        fresh      = 1'b1;
        ready      = 1'b0;
    endtask

    // Read length: the window, SETTLE ticks with the hold closed, one tick
    // with the hold open and PD still low, and the tick in which PD rises.
    // A start in that last tick is still ignored.
    function automatic int read_ticks(int width);
        return width + SETTLE + 2;
    endfunction

    task automatic model_step(input bit starting, input logic [3:0] code, input logic high_range);
        case (stage)
            ASLEEP:
                if (starting) begin
                    stage = WAKING;
                    tick  = 0;
                    ready = 1'b0;
                    if (!second) begin
                        window     = code + 1;
                        range_high = high_range;
                    end
                end
            WAKING:
                if (tick == 15) begin
                    stage = READING;
                    tick  = 0;
                    if (!second)
                        fresh = 1'b0;
                end else
                    tick++;
            READING:
                if (tick == read_ticks(window) - 1) begin
                    stage  = ASLEEP;
                    tick   = 0;
                    second = !second;
                end else begin
                    tick++;
                    if (second && tick == window + SETTLE)
                        ready = 1'b1;
                end
        endcase
    endtask

    typedef struct packed {
        logic pd, rst, sel, en, irst, smp, acq, shr, shs, rng, valid;
    } lines_t;

    function automatic lines_t expected();
        lines_t want;
        bit     hold;
        want       = '0;
        want.pd    = 1'b1;
        want.irst  = 1'b1;
        want.rng   = range_high;
        want.valid = ready;
        case (stage)
            WAKING: begin
                want.pd  = 1'b0;
                want.sel = tick >= 3 && tick <= 13;
                want.rst = !second && tick >= 4 && tick <= 11;
                // the sink samples in wake B, and in the first wake A after
                // reset with direct acquisition
                want.smp = (second || fresh) && tick <= 12;
                want.acq = want.smp && fresh && !second;
            end
            READING: begin
                hold      = tick >= window && tick < window + SETTLE;
                want.pd   = tick == read_ticks(window) - 1;
                want.irst = want.pd;
                want.sel  = tick < window;
                want.shr  = hold && !second;
                want.shs  = hold && second;
            end
            default: ;
        endcase
        want.en = want.sel;
        return want;
    endfunction

    function automatic lines_t observed();
        return {pd, rst, sel, en, irst, smp, acq, shr, shs, rng, valid};
    endfunction

    // ------------------------------------------------------------ failure count
    int failures = 0;

    task automatic fail(input longint at, input string what);
        failures++;
        if (failures <= SHOWN)
            $display("mismatch at tick %0d: %s", at, what);
        if (failures == SHOWN + 1)
            $display("further mismatches are counted only");
    endtask

    // ------------------------------------------------------------ model clocking
    longint ticks = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            model_reset();
        else begin
            model_step(start, ts_code, gain);
            ticks++;
        end
    end

    // ------------------------------------------------------------ output comparison
    // Outputs are compared in the middle of every tick, and once more shortly
    // after each reset edge since the reset is asynchronous.
    localparam int LINES = 11;
    const string NAMES[LINES] = '{"pd", "rst", "sel", "en", "irst", "smp", "acq", "shr", "shs",
                                  "rng", "valid"};

    task automatic compare(input longint at);
        lines_t want, got;
        want = expected();
        got  = observed();
        for (int bit_index = 0; bit_index < LINES; bit_index++)
            if (got[LINES - 1 - bit_index] !== want[LINES - 1 - bit_index])
                fail(at, $sformatf("%s is %b, model %b", NAMES[bit_index],
                                   got[LINES - 1 - bit_index], want[LINES - 1 - bit_index]));
    endtask

    always @(negedge clk)
        compare(ticks);

    always @(negedge rst_n) begin
        #1;
        compare(ticks);
    end

    // ------------------------------------------------------------ property observers
    // These look at the outputs alone: PD holds in the tick a hold opens and
    // rises in the next, ACQ comes only with the first SMP pulse after reset,
    // the signal read's SEL width is the code of the cycle's first start, and
    // RNG is low after reset and moves only as a wake begins, to the gain of
    // the cycle's first start.
    lines_t last;
    int     code_at_edge;
    int     gain_at_edge;
    bit     pd_due;
    int     smp_pulses;
    int     sel_width;
    bit     reset_seen, signal_seen;
    int     wake_code, cycle_code;
    int     wake_gain, cycle_gain;
    int     signal_reads = 0, code_changes = 0;
    int     gain_changes = 0, reads_high = 0, reads_low = 0;

    always @(negedge clk) begin
        lines_t now;
        now = observed();

        if (pd_due && now.pd !== 1'b1)
            fail(ticks, "PD not asserted the tick after a hold opened");
        pd_due = 1'b0;
        if ((last.shr && !now.shr) || (last.shs && !now.shs)) begin
            if (now.pd !== last.pd)
                fail(ticks, "PD changed in the tick a hold opened");
            pd_due = 1'b1;
        end

        if (now.smp && !last.smp)
            smp_pulses++;
        if (now.acq && !(now.smp && smp_pulses == 1))
            fail(ticks, "ACQ high outside the first wake A after reset");
        if (now.smp && now.rst && !now.acq)
            fail(ticks, "SMP high while a row is reset, outside the first wake A");

        if (!now.pd && last.pd) begin
            wake_code = code_at_edge;
            wake_gain = gain_at_edge;
        end else if (now.rng != last.rng)
            fail(ticks, "RNG moved outside the first tick of a wake");

        if (!now.irst && now.sel)
            sel_width++;
        if (!now.irst && now.shr)
            reset_seen = 1'b1;
        if (!now.irst && now.shs)
            signal_seen = 1'b1;
        if (now.irst && !last.irst) begin
            if (reset_seen) begin
                cycle_code = wake_code;
                cycle_gain = wake_gain;
                if (sel_width != cycle_code + 1)
                    fail(ticks, $sformatf("reset read SEL width %0d for code %0d", sel_width, cycle_code));
                if (now.rng !== 1'(cycle_gain))
                    fail(ticks, $sformatf("RNG %b in a reset read for gain %0d", now.rng, cycle_gain));
            end
            if (signal_seen) begin
                signal_reads++;
                if (wake_code != cycle_code)
                    code_changes++;
                if (sel_width != cycle_code + 1)
                    fail(ticks, $sformatf("signal read SEL width %0d for latched code %0d", sel_width, cycle_code));
                if (wake_gain != cycle_gain)
                    gain_changes++;
                if (now.rng === 1'b1)
                    reads_high++;
                else
                    reads_low++;
                if (cycle_gain < 0 || now.rng !== 1'(cycle_gain))
                    fail(ticks, $sformatf("RNG %b in a signal read for latched gain %0d", now.rng, cycle_gain));
            end
            sel_width   = 0;
            reset_seen  = 1'b0;
            signal_seen = 1'b0;
        end

        last = now;
    end

    always @(posedge clk) begin
        code_at_edge = ts_code;
        gain_at_edge = gain;
    end

    // A reset drops the holds without PD following, so the observers restart
    // from the reset state.
    always @(negedge rst_n) begin
        #1;
        if (rng !== 1'b0)
            fail(ticks, $sformatf("RNG %b after reset", rng));
        last        = observed();
        smp_pulses  = 0;
        sel_width   = 0;
        reset_seen  = 1'b0;
        signal_seen = 1'b0;
        pd_due      = 1'b0;
        cycle_code  = -1;
        cycle_gain  = -1;
    end

    // ------------------------------------------------------------ stimulus
    // Inputs change on the falling edge. Starts come in bursts of one to four
    // ticks after random gaps, so many land while the channel is busy. Resets
    // fall at a random point inside a tick and rise on a falling edge.
    int seed = 20261;
    int burst = 0, gap = 0;
    int resets_in_wake = 0, resets_in_read = 0, ignored_starts = 0, held_starts = 0;

    function automatic int draw(int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    task automatic drive();
        if (burst > 0)
            burst--;
        else if (gap > 0)
            gap--;
        else begin
            burst = 1 + draw(4);
            gap   = draw(3) == 0 ? draw(60) : draw(8);
            if (burst > 1)
                held_starts++;
        end
        start = burst > 0;
        if (start && stage != ASLEEP)
            ignored_starts++;

        if (draw(3) == 0)
            ts_code = draw(16);
        if (draw(3) == 0)
            gain = draw(2);
    endtask

    task automatic pulse_reset();
        #(1 + draw(int'(PERIOD) - 2));
        if (stage == WAKING)
            resets_in_wake++;
        if (stage == READING)
            resets_in_read++;
        rst_n = 1'b0;
        repeat (1 + draw(3)) @(negedge clk);
        rst_n = 1'b1;
    endtask

    initial begin
        model_reset();
        last = observed();
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        while (signal_reads < CYCLES && ticks < TICK_LIMIT) begin
            @(negedge clk);
            drive();
            if (draw(400) == 0)
                pulse_reset();
        end

        // ------------------------------------------------------------ coverage
        if (signal_reads < CYCLES)
            fail(ticks, $sformatf("only %0d signal reads in %0d ticks", signal_reads, ticks));
        if (code_changes == 0)
            fail(ticks, "no cycle changed ts_code between its two starts");
        if (gain_changes == 0)
            fail(ticks, "no cycle changed gain between its two starts");
        if (reads_high == 0 || reads_low == 0)
            fail(ticks, "no signal read in one of the two ranges");
        if (resets_in_wake == 0 || resets_in_read == 0)
            fail(ticks, "no reset inside a wake or inside a read");
        if (ignored_starts == 0 || held_starts == 0)
            fail(ticks, "no start while busy or no held start");

        $display("ticks = %0d", ticks);
        $display("signal_reads = %0d", signal_reads);
        $display("code_changes = %0d", code_changes);
        $display("gain_changes = %0d", gain_changes);
        $display("reads_high = %0d", reads_high);
        $display("reads_low = %0d", reads_low);
        $display("ignored_starts = %0d", ignored_starts);
        $display("held_starts = %0d", held_starts);
        $display("resets_in_wake = %0d", resets_in_wake);
        $display("resets_in_read = %0d", resets_in_read);
        $display("logic.failures = %0d", failures);
        $finish;
    end

endmodule
