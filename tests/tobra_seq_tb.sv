// ----------------------------------------------------------------------------
// tobra_seq_tb.sv    self-checking and reset testbenches of the sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ----------------------------------------------------------------------------
// Reference sequence
// ----------------------------------------------------------------------------

// Expected {bias_en, pre, out_en, ready} after a number of clock edges seen
// with en high. The edge counts are the ends of the phases in the operating
// sequence: synchronise 2, BIAS 8, DRIVE 20, COUPLE 26. light_en follows the
// value of light taken on edges 1 and 2 and holds it until en falls.
package tobra_seq_reference;

    localparam int SYNC_END   = 2;
    localparam int BIAS_END   = 8;
    localparam int DRIVE_END  = 20;
    localparam int COUPLE_END = 26;

    // Past READY the count no longer matters
    localparam int EDGE_LIMIT = 1000;

    // 16 MHz clock
    localparam real PERIOD_NS = 62.5;
    localparam int  PERIOD_PS = 62500;

    // An en rise or a light change this close to a clock rise may or may not
    // see that edge
    localparam real GUARD_NS = 2.0;

    function automatic logic [3:0] expected(input logic enable, input int edges);
        if (!enable || edges < SYNC_END)
            return 4'b0100;
        else if (edges < BIAS_END)
            return 4'b1100;
        else if (edges < DRIVE_END)
            return 4'b1110;
        else if (edges < COUPLE_END)
            return 4'b1010;
        else
            return 4'b1011;
    endfunction

    // Whether the edge that brings the count to edges takes light
    function automatic logic takes_light(input int edges);
        return edges >= 1 && edges <= SYNC_END;
    endfunction

    function automatic logic expected_light(input logic enable, input int edges,
                                            input logic taken);
        return enable && edges >= 1 && taken;
    endfunction

    // The clock gate closes once the phase reaches READY, so a clock rise that
    // finds this many edges counted must not reach the registers
    function automatic logic gate_closed(input logic enable, input int edges);
        return enable && edges >= COUPLE_END;
    endfunction

endpackage

// ----------------------------------------------------------------------------
// 16 MHz clock
// ----------------------------------------------------------------------------

module tobra_seq_clock #(
    parameter real START_NS  = 20.0,
    parameter real PERIOD_NS = tobra_seq_reference::PERIOD_NS
) (
    output logic clk
);

    initial begin
        clk = 1'b0;
        #(START_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

endmodule

// ----------------------------------------------------------------------------
// Random enable toggles and light changes against the reference
// ----------------------------------------------------------------------------

module tobra_seq_tb;

    import tobra_seq_reference::*;

    localparam real CLOCK_RISE = 20.0;
    localparam int  CYCLES     = 12000;

    // Two light changes never fall in one guard window
    localparam real LIGHT_SPACING_NS = 2.0 * GUARD_NS + 1.0;

    logic clk;
    logic en;
    logic light;
    logic bias_en;
    logic pre;
    logic out_en;
    logic light_en;
    logic ready;

    int   seed         = 20261225;
    int   light_seed   = 20270111;
    int   failures     = 0;
    int   checks       = 0;
    int   unknown      = 0;
    int   rises        = 0;
    int   short_pulses = 0;
    int   near_edge    = 0;
    int   phase_hits [5];

    int   ready_clock_edges   = 0;
    logic ready_at_rise       = 1'b0;

    int   light_changes       = 0;
    int   light_near_sampling = 0;
    int   light_phase_hits [5];
    int   light_ready_hits [2];

    // Two reference counts: edge_count[0] takes an edge that meets an en rise
    // within the guard, edge_count[1] does not. alive marks the counts that
    // every check since the rise has matched. light_allowed holds, for each
    // count, the values of light_en that it accepts (bit 0 for low, bit 1 for
    // high); a check narrows it to the value seen, so light_en must then hold.
    int         edge_count [2];
    logic [1:0] alive;
    logic [1:0] light_allowed [2];
    real        en_rise_ns      = -1.0e9;
    real        clock_rise_ns   = -1.0e9;
    real        light_change_ns = -1.0e9;
    logic       light_before    = 1'b0;
    logic       done            = 1'b0;

    tobra_seq dut (
        .clk      (clk),
        .en       (en),
        .light    (light),
        .bias_en  (bias_en),
        .pre      (pre),
        .out_en   (out_en),
        .light_en (light_en),
        .ready    (ready)
    );

    tobra_seq_clock #(.START_NS(CLOCK_RISE)) clock (.clk(clk));

    // Values of light that the edge at clock_rise_ns can have taken
    function automatic logic [1:0] light_at_edge();
        logic [1:0] values;
        values = 2'b00;
        values[light] = 1'b1;
        if (clock_rise_ns - light_change_ns <= GUARD_NS)
            values[light_before] = 1'b1;
        return values;
    endfunction

    task automatic count_edge(input int i);
        if (edge_count[i] < EDGE_LIMIT) begin
            edge_count[i] += 1;
            if (takes_light(edge_count[i])) begin
                light_allowed[i] = light_at_edge();
                if (clock_rise_ns - light_change_ns <= GUARD_NS)
                    light_near_sampling += 1;
            end
        end
    endtask

    // Whether the last clock rise took light for a live reference count
    function automatic logic sampling_edge();
        for (int i = 0; i < 2; i++)
            if (alive[i] && takes_light(edge_count[i]))
                return 1'b1;
        return 1'b0;
    endfunction

    // Whether every live reference count has reached READY
    function automatic logic reference_ready();
        if (alive == 2'b00)
            return 1'b0;
        for (int i = 0; i < 2; i++)
            if (alive[i] && !gate_closed(en, edge_count[i]))
                return 1'b0;
        return 1'b1;
    endfunction

    // Reference edge count
    always @(posedge clk) begin
        clock_rise_ns = $realtime;
        ready_at_rise = reference_ready();
        if (en) begin
            if ($realtime - en_rise_ns <= GUARD_NS) begin
                near_edge += 1;
                count_edge(0);
            end else begin
                for (int i = 0; i < 2; i++)
                    count_edge(i);
            end
        end
    end

    // Enable stimulus
    task automatic drive_en(input logic level);
        if (level && !en) begin
            en_rise_ns = $realtime;
            rises += 1;
            edge_count[0] = ($realtime - clock_rise_ns <= GUARD_NS) ? 1 : 0;
            light_allowed[0] = (edge_count[0] == 1) ? light_at_edge() : 2'b01;
            if (edge_count[0] == 1)
                near_edge += 1;
            edge_count[1] = 0;
            light_allowed[1] = 2'b01;
            alive = 2'b11;
        end
        en = level;
    endtask

    // Hold times in picoseconds: mostly whole sequences, some stops inside a
    // phase, some pulses shorter than a clock period
    function automatic longint hold_ps(input logic level);
        int kind;
        kind = {$random(seed)} % 8;
        if (kind == 0)
            return 3000 + {$random(seed)} % 40000;
        else if (kind < 3)
            return 3000 + {$random(seed)} % PERIOD_PS;
        else if (!level)
            return 3000 + {$random(seed)} % (4 * PERIOD_PS);
        else if (kind < 6)
            return 3000 + {$random(seed)} % (COUPLE_END * PERIOD_PS);
        else
            return 3000 + {$random(seed)} % ((COUPLE_END + 10) * PERIOD_PS);
    endfunction

    // en is assigned low at time 0 rather than by its declaration, which makes
    // no event, so the clear would never see it.
    initial begin
        longint wait_ps;
        en = 1'b0;
        alive = 2'b11;
        edge_count[0] = 0;
        edge_count[1] = 0;
        light_allowed[0] = 2'b01;
        light_allowed[1] = 2'b01;
        #(100.0 + ({$random(seed)} % PERIOD_PS) / 1000.0);
        while (!done) begin
            drive_en(1'b1);
            wait_ps = hold_ps(1'b1);
            if (wait_ps < PERIOD_PS)
                short_pulses += 1;
            #(wait_ps / 1000.0);
            drive_en(1'b0);
            #(hold_ps(1'b0) / 1000.0);
        end
    end

    // Light stimulus
    // A change just after a sampling edge widens what that edge may have taken.
    task automatic change_light();
        if (en)
            light_phase_hits[phase_of({bias_en, pre, out_en, ready})] += 1;
        light_before = light;
        light_change_ns = $realtime;
        light = ~light;
        light_changes += 1;
        if (en && $realtime - clock_rise_ns <= GUARD_NS && sampling_edge()) begin
            light_near_sampling += 1;
            for (int i = 0; i < 2; i++)
                if (takes_light(edge_count[i]))
                    light_allowed[i][light] = 1'b1;
        end
    endtask

    // Offset from a clock rise, -3 ns to 3 ns, so most land inside the guard
    function automatic real edge_offset_ns();
        return (int'({$random(light_seed)} % 6001) - 3000) / 1000.0;
    endfunction

    // Changes at random times, near any clock rise, near the first three rises
    // after en rises, and late in the sequence, where en is high less often
    initial begin
        int  kind;
        real target_ns;
        light = 1'b0;
        #1.0;
        while (!done) begin
            kind = {$random(light_seed)} % 8;
            if (kind == 0) begin
                target_ns = $realtime + ({$random(light_seed)} % (4 * PERIOD_PS)) / 1000.0;
            end else if (kind == 1) begin
                target_ns = clock_rise_ns + PERIOD_NS + edge_offset_ns();
            end else if (kind < 5) begin
                @(posedge en);
                target_ns = clock_rise_ns + PERIOD_NS * (1 + {$random(light_seed)} % 3)
                          + edge_offset_ns();
            end else if (kind == 5) begin
                @(posedge out_en);
                target_ns = $realtime + ({$random(light_seed)} % (12 * PERIOD_PS)) / 1000.0;
            end else if (kind == 6) begin
                @(posedge out_en);
                target_ns = $realtime
                          + (12 * PERIOD_PS + {$random(light_seed)} % (6 * PERIOD_PS)) / 1000.0;
            end else begin
                @(posedge ready);
                target_ns = $realtime + ({$random(light_seed)} % (8 * PERIOD_PS)) / 1000.0;
            end
            if (target_ns < light_change_ns + LIGHT_SPACING_NS)
                target_ns = light_change_ns + LIGHT_SPACING_NS;
            if (target_ns > $realtime)
                #(target_ns - $realtime);
            change_light();
        end
    end

    // Check against the reference
    task automatic check(input string when_name);
        logic [3:0] seen;
        logic [1:0] matched;
        logic       light_matched;
        seen = {bias_en, pre, out_en, ready};
        checks += 1;
        if ($isunknown({seen, light_en})) begin
            failures += 1;
            unknown  += 1;
            $display("FAIL %0t %s: unknown output %b, light_en %b", $time, when_name,
                     seen, light_en);
            return;
        end
        matched = 2'b00;
        for (int i = 0; i < 2; i++) begin
            light_matched = 1'b0;
            for (int value = 0; value < 2; value++)
                if (light_allowed[i][value]
                    && light_en === expected_light(en, edge_count[i], value[0]))
                    light_matched = 1'b1;
            if (alive[i] && seen === expected(en, edge_count[i]) && light_matched)
                matched[i] = 1'b1;
        end
        if (matched == 2'b00) begin
            failures += 1;
            if (failures <= 20)
                $display({"FAIL %0t %s: en=%b outputs %b light_en %b, expected %b (or %b), ",
                          "light_en from %b (or %b)"},
                         $time, when_name, en, seen, light_en,
                         expected(en, edge_count[0]), expected(en, edge_count[1]),
                         light_allowed[0], light_allowed[1]);
        end else begin
            alive = matched;
            for (int i = 0; i < 2; i++)
                if (matched[i] && en && edge_count[i] >= 1)
                    light_allowed[i] = light_en ? 2'b10 : 2'b01;
        end
    endtask

    // Gated clock edges in READY
    // The edge is judged 0.5 ns later, once the reference has taken the clock
    // rise of the same time step. ready is read before the registers move.
    always @(posedge dut.gated_clk) begin
        logic ready_before;
        ready_before = ready;
        #0.5;
        if (ready_before === 1'b1 || ready_at_rise)
            ready_clock_edges += 1;
    end

    // Record the phase that each check saw
    function automatic int phase_of(input logic [3:0] outputs);
        case (outputs)
            4'b0100: return 0;
            4'b1100: return 1;
            4'b1110: return 2;
            4'b1010: return 3;
            default: return 4;
        endcase
    endfunction

    // Once a cycle, halfway between clock rises
    initial begin
        #(CLOCK_RISE + PERIOD_NS / 2);
        repeat (CYCLES) begin
            check("cycle");
            if (en) begin
                phase_hits[phase_of({bias_en, pre, out_en, ready})] += 1;
                if (ready === 1'b1 && !$isunknown(light_en))
                    light_ready_hits[light_en] += 1;
            end
            #(PERIOD_NS);
        end
        done = 1'b1;

        // Light coverage
        // Every phase must have seen a light change, so the hold is tested in
        // each of them, and both ranges must have been taken.
        for (int phase_index = 0; phase_index < 5; phase_index++)
            if (light_phase_hits[phase_index] == 0) begin
                failures += 1;
                $display("FAIL no light change with en high in phase %0d", phase_index);
            end
        if (light_near_sampling == 0 || light_ready_hits[0] == 0
            || light_ready_hits[1] == 0) begin
            failures += 1;
            $display({"FAIL light coverage: %0d changes near a sampling edge, ",
                      "READY cycles %0d full and %0d light"},
                     light_near_sampling, light_ready_hits[0], light_ready_hits[1]);
        end

        $display("checks = %0d", checks);
        $display("enable_rises = %0d", rises);
        $display("short_pulses = %0d", short_pulses);
        $display("cycles with en high in phase (synchronise, BIAS, DRIVE, COUPLE, READY): %0d %0d %0d %0d %0d",
                 phase_hits[0], phase_hits[1], phase_hits[2], phase_hits[3], phase_hits[4]);
        $display("rises_near_edge = %0d", near_edge);
        $display("light_changes = %0d", light_changes);
        $display({"light changes with en high in phase ",
                  "(synchronise, BIAS, DRIVE, COUPLE, READY): %0d %0d %0d %0d %0d"},
                 light_phase_hits[0], light_phase_hits[1], light_phase_hits[2],
                 light_phase_hits[3], light_phase_hits[4]);
        $display("light_changes_near_sampling_edge = %0d", light_near_sampling);
        $display("READY cycles with light_en low and high: %0d %0d",
                 light_ready_hits[0], light_ready_hits[1]);
        $display("unknown_checks = %0d", unknown);
        $display("ready_clock_edges = %0d", ready_clock_edges);
        $display("failures = %0d", failures);
        $finish;
    end

    // After every en edge, once the outputs have followed it
    always @(en) begin
        #1.0;
        if ($realtime - clock_rise_ns > GUARD_NS)
            check("enable edge");
    end

    // Any move of light_en between checks
    // It is judged a little later, once the reference has counted the clock
    // rise of the same time step. With en high, light_en may only move just
    // after an edge that takes light.
    task automatic judge_light_move(input real moved_ns, input logic enable,
                                    input logic level);
        #0.5;
        if ($isunknown(level))
            return;
        if (enable ? !(moved_ns - clock_rise_ns <= GUARD_NS && sampling_edge())
                   : level !== 1'b0) begin
            failures += 1;
            if (failures <= 20)
                $display("FAIL %0t: light_en moved to %b with en=%b, %0.3f ns after a clock rise",
                         $time, level, enable, moved_ns - clock_rise_ns);
        end
    endtask

    always @(light_en)
        if ($realtime > 0)
            fork
                judge_light_move($realtime, en, light_en);
            join_none

    // Any unknown value on an output, at any time
    // The outputs are copied first: Icarus's $isunknown on the concatenation
    // itself reported known values as unknown here.
    always @(bias_en or pre or out_en or light_en or ready) begin
        logic [4:0] now_seen;
        now_seen = {bias_en, pre, out_en, light_en, ready};
        if ($isunknown(now_seen) && $realtime > 0) begin
            failures += 1;
            unknown  += 1;
            $display("FAIL %0t: output went unknown %b", $time, now_seen);
        end
    end

endmodule

// ----------------------------------------------------------------------------
// Reset run from unknown state
// ----------------------------------------------------------------------------

// Every register starts unknown and en starts low. Each copy of the
// sequencer raises en at its own time, some before the clock starts, and
// every output is sampled each nanosecond through the whole sequence.
module tobra_seq_reset_tb;

    import tobra_seq_reference::*;

    localparam real CLOCK_START = 200.0;
    localparam int  COPIES      = 8;
    localparam real RUN_NS      = 4000.0;

    logic clk;
    logic [COPIES-1:0] en;
    logic [COPIES-1:0] bias_en;
    logic [COPIES-1:0] pre;
    logic [COPIES-1:0] out_en;
    logic [COPIES-1:0] ready;
    logic [COPIES-1:0] light;
    logic [COPIES-1:0] light_en;

    // en rise of each copy, in ns; copy 0 keeps en low throughout
    real rise_ns [COPIES] = '{1.0e9, 0.5, 50.0, 150.0, 230.0, 251.0, 500.0, 1020.0};

    // light of each copy at time 0 (bit 0 for copy 0), and when it changes, at
    // least 10 ns from any clock rise: with en low, before en rises, between
    // the two sampling edges, and after them
    logic [COPIES-1:0] light_start = 8'b0110_0111;
    real light_change_ns [COPIES] = '{300.0, 230.0, 1000.0, 100.0, 290.0, 400.0, 600.0, 1100.0};

    int unknown_outputs   = 0;
    int failures          = 0;
    int ready_clock_edges = 0;
    int edges [COPIES];
    logic [COPIES-1:0] taken;
    logic [COPIES-1:0] ready_at_rise = '0;

    // Low by an assignment at time 0, as in the self-checking run
    initial en = '0;

    genvar copy;
    generate
        for (copy = 0; copy < COPIES; copy++) begin : sequencer
            tobra_seq dut (
                .clk      (clk),
                .en       (en[copy]),
                .light    (light[copy]),
                .bias_en  (bias_en[copy]),
                .pre      (pre[copy]),
                .out_en   (out_en[copy]),
                .light_en (light_en[copy]),
                .ready    (ready[copy])
            );
            initial begin
                if (rise_ns[copy] < RUN_NS) begin
                    #(rise_ns[copy]);
                    en[copy] = 1'b1;
                end
            end
            initial begin
                light[copy] = light_start[copy];
                #(light_change_ns[copy]);
                light[copy] = ~light_start[copy];
            end

            // Gated clock edges in READY, judged as in the self-checking run
            always @(posedge dut.gated_clk) begin
                logic ready_before;
                ready_before = ready[copy];
                #0.5;
                if (ready_before === 1'b1 || ready_at_rise[copy])
                    ready_clock_edges += 1;
            end
        end
    endgenerate

    // Clock, stopped low for the first 200 ns
    tobra_seq_clock #(.START_NS(CLOCK_START)) clock (.clk(clk));

    // Reference edge counts, with no en rise or light change near a clock edge
    always @(posedge clk)
        for (int i = 0; i < COPIES; i++) begin
            ready_at_rise[i] = gate_closed(en[i], edges[i]);
            if (en[i] && edges[i] < EDGE_LIMIT) begin
                edges[i] += 1;
                if (takes_light(edges[i]))
                    taken[i] = light[i];
            end
        end

    // Any unknown value on an output between samples
    always @(bias_en or pre or out_en or light_en or ready) begin
        logic [4:0] now_seen;
        if ($realtime > 0)
            for (int i = 0; i < COPIES; i++) begin
                now_seen = {bias_en[i], pre[i], out_en[i], light_en[i], ready[i]};
                if ($isunknown(now_seen)) begin
                    unknown_outputs += 1;
                    $display("UNKNOWN %0t copy %0d: output change to %b", $time, i, now_seen);
                end
            end
    end

    initial begin
        logic [3:0] seen;
        logic       light_seen;
        #0.25;
        while ($realtime < RUN_NS) begin
            for (int i = 0; i < COPIES; i++) begin
                seen = {bias_en[i], pre[i], out_en[i], ready[i]};
                light_seen = light_en[i];
                for (int bit_index = 0; bit_index < 4; bit_index++)
                    if ($isunknown(seen[bit_index])) begin
                        unknown_outputs += 1;
                        if (unknown_outputs <= 20)
                            $display("UNKNOWN %0t copy %0d: outputs %b", $time, i, seen);
                    end
                if ($isunknown(light_seen)) begin
                    unknown_outputs += 1;
                    if (unknown_outputs <= 20)
                        $display("UNKNOWN %0t copy %0d: light_en %b", $time, i, light_seen);
                end
                if (!$isunknown(seen) && seen !== expected(en[i], edges[i])) begin
                    failures += 1;
                    if (failures <= 20)
                        $display("FAIL %0t copy %0d: outputs %b, expected %b",
                                 $time, i, seen, expected(en[i], edges[i]));
                end
                if (!$isunknown(light_seen)
                    && light_seen !== expected_light(en[i], edges[i], taken[i])) begin
                    failures += 1;
                    if (failures <= 20)
                        $display("FAIL %0t copy %0d: light_en %b, expected %b", $time, i,
                                 light_seen, expected_light(en[i], edges[i], taken[i]));
                end
            end
            #1.0;
        end
        for (int i = 1; i < COPIES; i++)
            if (ready[i] !== 1'b1) begin
                failures += 1;
                $display("FAIL copy %0d never reached READY", i);
            end
        $display("reset_failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("ready_clock_edges = %0d", ready_clock_edges);
        $finish;
    end

endmodule
