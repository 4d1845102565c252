// Settle controller testbench

`timescale 1ns / 1ps

module settle_ctrl_tb;

    localparam longint PeriodPs = 10_000_000;
    localparam longint FirstEdgePs = 5_000_000;
    localparam longint GuardPs = 100_000;
    localparam int Trials = 100;
    localparam int Shown = 20;

    logic clk = 1'b0;
    logic pd = 1'b0;
    logic range = 1'b0;
    logic prst, prstb, fol, folb, hrst, hrstb, rcen, rcenb, bias_range, ready;

    settle_ctrl dut (
        .clk(clk),
        .pd(pd),
        .range(range),
        .prst(prst),
        .prstb(prstb),
        .fol(fol),
        .folb(folb),
        .hrst(hrst),
        .hrstb(hrstb),
        .rcen(rcen),
        .rcenb(rcenb),
        .bias_range(bias_range),
        .ready(ready)
    );

    // Clock of 10 us, rising at 5 us and every 10 us after
    always #5000 clk = !clk;

    // Reference model
    // cycles counts the rising edges seen with pd low since pd was last high.
    // The second of them is the release edge R.
    int cycles = 0;
    bit started = 1'b0;
    bit stopped = 1'b0;
    int failures = 0;
    int unknown_outputs = 0;

    always @(posedge pd) begin
        started = 1'b1;
        cycles = 0;
    end

    always @(posedge clk) begin
        stopped = started && !pd && cycles >= 258;
        if (pd) cycles = 0;
        else if (cycles < 100_000) cycles = cycles + 1;
    end

    function automatic logic [9:0] expected();
        bit running, follow, recentre, hold, done;
        int phase;
        running = !pd && cycles >= 2;
        phase = cycles - 2;
        follow = !running || phase < 4;
        recentre = running && phase >= 4 && phase < 12;
        hold = !running || phase < 256;
        done = running && phase >= 256;
        return {pd, !pd, follow, !follow, follow, !follow, recentre, !recentre, range | hold, done};
    endfunction

    function automatic string name(input int index);
        case (index)
            9: return "prst";
            8: return "prstb";
            7: return "fol";
            6: return "folb";
            5: return "hrst";
            4: return "hrstb";
            3: return "rcen";
            2: return "rcenb";
            1: return "bias_range";
            default: return "ready";
        endcase
    endfunction

    function automatic logic [9:0] outputs();
        return {prst, prstb, fol, folb, hrst, hrstb, rcen, rcenb, bias_range, ready};
    endfunction

    // Compare the outputs with the model
    task automatic compare(input string where);
        logic [9:0] seen, want;
        seen = outputs();
        want = expected();
        for (int index = 9; index >= 0; index--) begin
            if (seen[index] !== want[index]) begin
                failures++;
                if (failures <= Shown)
                    $display("FAIL %0t, %s: %s = %b, model %b, %0d cycles after pd", $time, where,
                             name(index), seen[index], want[index], cycles);
            end
        end
    endtask

    // Count unknown outputs
    task automatic check_known(input string where);
        logic [9:0] seen;
        seen = outputs();
        for (int index = 9; index >= 0; index--) begin
            if ($isunknown(seen[index])) begin
                unknown_outputs++;
                if (unknown_outputs <= Shown)
                    $display("UNKNOWN %0t, %s: %s = %b", $time, where, name(index), seen[index]);
            end
        end
    endtask

    // Check the outputs mid-cycle and just after each input change
    always @(negedge clk) begin
        if (started) begin
            check_known("mid-cycle");
            compare("mid-cycle");
        end
    end

    always @(posedge pd) begin
        #0.5;
        check_known("pd asserted");
        compare("pd asserted");
    end

    always @(negedge pd) begin
        #0.5;
        compare("pd released");
    end

    always @(range) begin
        if (started) begin
            #0.5;
            compare("range changed");
        end
    end

    // Check the complementary pairs at every change
    always @(prst, prstb, fol, folb, hrst, hrstb, rcen, rcenb) begin
        if (started) begin
            #0.001;
            if (prst !== !prstb || fol !== !folb || hrst !== !hrstb || rcen !== !rcenb) begin
                failures++;
                if (failures <= Shown)
                    $display("FAIL %0t: a complementary pair is not inverse (%b%b %b%b %b%b %b%b)", $time,
                             prst, prstb, fol, folb, hrst, hrstb, rcen, rcenb);
            end
        end
    end

    // The gated clock must stay still once ready
    always @(posedge dut.gated_clk) begin
        if (stopped) begin
            failures++;
            if (failures <= Shown) $display("FAIL %0t: gated clock rose while ready", $time);
        end
    end

    // Stimulus
    int seed = 20_240_917;
    int range_seed = 1_357;

    function automatic bit near_edge(input longint time_ps);
        longint offset;
        offset = (time_ps - FirstEdgePs) % PeriodPs;
        if (offset < 0) offset += PeriodPs;
        return offset < GuardPs || offset > PeriodPs - GuardPs;
    endfunction

    function automatic int draw(input int span);
        return $unsigned($random(seed)) % span;
    endfunction

    // Pulse pd, keeping both edges clear of the rising clock edges
    // An edge of pd within 100 ns of a rising clock edge is left out, because the
    // model cannot tell which of the two edges the synchroniser takes.
    task automatic pulse_pd(input longint width_ps);
        longint now_ps;
        now_ps = longint'($realtime * 1000.0);
        while (near_edge(now_ps + width_ps)) width_ps += 2 * GuardPs;
        pd = 1'b1;
        #(width_ps / 1000.0);
        pd = 1'b0;
    endtask

    function automatic int phase_of(input int count);
        if (count < 2) return 0;
        if (count < 6) return 1;
        if (count < 14) return 2;
        if (count < 258) return 3;
        return 4;
    endfunction

    function automatic string phase_name(input int phase);
        case (phase)
            0: return "synchroniser";
            1: return "follow";
            2: return "re-centre";
            3: return "range hold";
            default: return "ready";
        endcase
    endfunction

    int glitches[5];
    int pulses[5];

    task automatic wait_cycles(input int count);
        repeat (count) @(negedge clk);
    endtask

    // Change range at random times
    initial begin
        forever begin
            #(1000.0 + ($unsigned($random(range_seed)) % 200_000));
            range = !range;
        end
    end

    initial begin
        int phase, target, start_ps;
        longint width_ps;
        bit glitch;
        string kind;

        $timeformat(-6, 3, " us", 0);

        // Power up with pd low, then assert it mid-cycle
        #23_000;
        $display("pd asserted at %0t from power-up", $time);
        pulse_pd(26_000_000);

        // One whole sequence
        wait_cycles(270);
        $display("first sequence done at %0t, ready = %b", $time, ready);

        for (int trial = 0; trial < Trials; trial++) begin
            // Pick a phase and a cycle inside it
            case (trial % 5)
                0: target = draw(2);
                1: target = 2 + draw(4);
                2: target = 6 + draw(8);
                3: target = 14 + draw(244);
                default: target = 258 + draw(40);
            endcase
            while (cycles < target) @(negedge clk);

            // Start anywhere in the cycle away from a rising edge
            start_ps = draw(9_800_000);
            if (near_edge(longint'($realtime * 1000.0) + start_ps)) start_ps += 2 * GuardPs;
            #(start_ps / 1000.0);

            // Half the pulses are glitches shorter than a clock period
            glitch = draw(2) == 0;
            if (glitch) width_ps = 1_000 + draw(9_800_000);
            else width_ps = PeriodPs * (1 + draw(4)) + draw(9_000_000);
            phase = phase_of(cycles);
            if (glitch) glitches[phase]++;
            else pulses[phase]++;
            kind = glitch ? "glitch" : "pulse";
            $display("trial %0d: pd %s of %0.3f us at %0t, %0d cycles after pd, %s phase", trial, kind,
                     width_ps / 1.0e6, $time, cycles, phase_name(phase));
            pulse_pd(width_ps);
        end

        // Finish on a whole sequence
        wait_cycles(290);
        $display("last sequence done at %0t, ready = %b", $time, ready);

        // Every phase must have seen a glitch and a longer pulse
        for (phase = 0; phase < 5; phase++) begin
            $display("%s phase: %0d glitches, %0d pulses", phase_name(phase), glitches[phase], pulses[phase]);
            if (glitches[phase] == 0 || pulses[phase] == 0) begin
                failures++;
                $display("FAIL: the %s phase was not covered", phase_name(phase));
            end
        end
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
