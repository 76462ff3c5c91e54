// girth_ctrl testbench around the model

`timescale 1ns/1ps

module girth_model_slice #(
    parameter real TEMPERATURE_C = 27.0,
    parameter real CLOCK_NS      = 125.0
) (
    input logic       clk,
    input logic       rst_n,
    input logic       start,
    input logic [4:0] trim,
    input logic       stall,
    input int         divide
);

    localparam int  TRIPS     = 32;
    localparam real NEAR_NS   = 0.002;

    logic        en, osc_en, busy, done, error;
    logic [12:0] code;
    logic        model_osc_en;
    logic        model_osc;
    logic        divided_osc = 1'b0;
    logic        ctrl_osc;
    logic        ctrl_osc_last = 1'bx;
    logic        model_osc_last = 1'bx;

    int  clock_edges = 0;
    real clock_ns = 0.0;
    int  first_cycles = 0;
    real first_ns = 0.0;
    int  window_edges = 0;
    int  window_cycles = -1;
    int  last_cycles = 0;
    int  done_cycles = 0;
    real window_ns = 0.0;
    bit  window_near = 1'b0;
    int  model_edges = 0;
    real model_first_ns = 0.0;
    real model_period_ns = 0.0;
    int  wake_toggles = 0;
    int  overlaps = 0;
    int  en_rises = 0;
    int  osc_en_rises = 0;
    int  done_rises = 0;
    real start_ns = 0.0;
    real en_ns = 0.0;
    real wake_ns = 0.0;
    real done_ns = 0.0;

    // hold the ramp discharged when stalled
    assign model_osc_en = osc_en & ~stall;

    girth_analog #(.TEMPERATURE_C(TEMPERATURE_C)) model (
        .vdda  (1'b1),
        .vssa  (1'b0),
        .en    (en),
        .osc_en(model_osc_en),
        .trim0 (trim[0]),
        .trim1 (trim[1]),
        .trim2 (trim[2]),
        .trim3 (trim[3]),
        .trim4 (trim[4]),
        .osc   (model_osc)
    );

    // pass osc through, or one edge for every few model edges
    assign ctrl_osc = (divide == 1) ? model_osc : divided_osc;

    girth_ctrl ctrl (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .osc   (ctrl_osc),
        .en    (en),
        .osc_en(osc_en),
        .code  (code),
        .busy  (busy),
        .done  (done),
        .error (error)
    );

    // keep the free clock's count and phase
    always @(posedge clk) begin
        clock_edges++;
        clock_ns = $realtime;
    end

    // restart the windows when the ramp is released
    always @(posedge osc_en) begin
        window_edges    = 0;
        window_cycles   = -1;
        window_near     = 1'b0;
        model_edges     = 0;
        model_period_ns = 0.0;
        osc_en_rises++;
    end

    // measure the model's own period
    always @(model_osc) begin
        if ((model_osc_last === 1'b0 || model_osc_last === 1'b1) &&
            (model_osc === 1'b0 || model_osc === 1'b1)) begin
            if (en === 1'b1 && model_osc_en !== 1'b1)
                wake_toggles++;
            if (osc_en === 1'b1) begin
                if (model_edges == 0)
                    model_first_ns = $realtime;
                else
                    model_period_ns = ($realtime - model_first_ns) / model_edges;
                model_edges++;
                if (divide > 1 && model_edges % divide == 0)
                    divided_osc = ~divided_osc;
            end
        end
        model_osc_last = model_osc;
    end

    // count clock edges over the 32 periods that girth_ctrl sees
    always @(ctrl_osc) begin
        real phase_ns;
        bit  near;
        if (osc_en === 1'b1 && (ctrl_osc_last === 1'b0 || ctrl_osc_last === 1'b1) &&
            (ctrl_osc === 1'b0 || ctrl_osc === 1'b1)) begin
            phase_ns = $realtime - clock_ns;
            near = phase_ns < NEAR_NS || phase_ns > CLOCK_NS - NEAR_NS;
            if (window_edges == 0) begin
                first_cycles = clock_edges;
                first_ns     = $realtime;
                window_near  = near;
            end
            if (window_edges == TRIPS) begin
                window_cycles = clock_edges - first_cycles;
                last_cycles   = clock_edges;
                window_ns     = $realtime - first_ns;
                window_near   = window_near | near;
            end
            window_edges++;
        end
        ctrl_osc_last = ctrl_osc;
    end

    // watch the handshake
    always @(posedge start)
        if (busy !== 1'b1)
            start_ns = $realtime;

    always @(posedge en) begin
        en_ns = $realtime;
        en_rises++;
    end

    always @(posedge osc_en)
        wake_ns = $realtime - en_ns;

    always @(posedge done) begin
        done_ns = $realtime;
        done_cycles = clock_edges;
        done_rises++;
    end

    always @(busy or done)
        if (busy === 1'b1 && done === 1'b1)
            overlaps++;

endmodule

module girth_model_tb;

    localparam real CLOCK_NS      = 125.0;
    localparam int  START_LATENCY = 3;
    localparam int  WAKE_CYCLES   = 800;
    localparam int  TRIPS         = 32;
    localparam int  GAP_LIMIT     = 256;
    localparam int  CODE_LOW      = 1024;
    localparam int  CODE_HIGH     = 8190;
    localparam int  CODE_FULL     = 8191;
    localparam real TIMEOUT_NS    = 1_000_000.0;

    // The conversion bench trims the typical part to word 19, so the time limit is checked there.
    localparam logic [4:0] TRIMMED_WORD = 5'd19;

    logic       clk = 1'b0;
    logic       clock_running = 1'b1;
    logic       rst_n = 1'b0;
    logic       start = 1'b0;
    logic [4:0] trim = TRIMMED_WORD;
    logic       stall = 1'b0;
    int         divide = 1;

    int    checks = 0;
    int    failures = 0;
    string selected;

    girth_model_slice #(.TEMPERATURE_C(0.0),  .CLOCK_NS(CLOCK_NS)) cold (.*);
    girth_model_slice #(.TEMPERATURE_C(27.0), .CLOCK_NS(CLOCK_NS)) room (.*);
    girth_model_slice #(.TEMPERATURE_C(70.0), .CLOCK_NS(CLOCK_NS)) hot  (.*);

    // run the 8 MHz clock while allowed
    always begin
        #(CLOCK_NS / 2.0);
        if (clock_running)
            clk = ~clk;
    end

    `include "checks.svh"

    function automatic bit all_busy();
        return cold.busy === 1'b1 && room.busy === 1'b1 && hot.busy === 1'b1;
    endfunction

    function automatic bit all_done();
        return cold.done === 1'b1 && room.done === 1'b1 && hot.done === 1'b1;
    endfunction

    // start all three slices as a host that waits for busy before done
    task automatic launch(output real started_ns);
        #(CLOCK_NS * 3.3);
        start = 1'b1;
        started_ns = $realtime;
        while (!all_busy() && $realtime - started_ns < TIMEOUT_NS)
            @(posedge clk);
        start = 1'b0;
    endtask

    task automatic finish(input real started_ns);
        while (!all_done() && $realtime - started_ns < TIMEOUT_NS)
            @(posedge clk);
        #1;
    endtask

    task automatic convert();
        real started_ns;
        launch(started_ns);
        finish(started_ns);
    endtask

    // compare one reading with the window that the testbench counted
    task automatic check_reading(input string name, input logic [12:0] code, input logic error,
                                 input logic done, input logic busy, input logic en,
                                 input logic osc_en, input int cycles, input real window_ns,
                                 input int edges, input bit near, input int done_latency,
                                 input real time_us, input real wake_ns);
        real period_ns;
        real predicted;
        bit  in_range;
        period_ns = window_ns / TRIPS;
        predicted = TRIPS * period_ns / CLOCK_NS;
        in_range  = cycles >= CODE_LOW && cycles <= CODE_HIGH;
        $display("  %s: period %0.3f ns, window %0d cycles, code %0d, error %0d, %0.2f us",
                 name, period_ns, cycles, code, error, time_us);
        check(done === 1'b1 && busy === 1'b0 && en === 1'b0 && osc_en === 1'b0,
              {name, " ends idle with done"});
        check(edges == TRIPS + 1,
              $sformatf("%s releases the ramp for the discarded edge and 32 periods (%0d edges)",
                        name, edges));
        if (near)
            check(code >= cycles - 1 && code <= cycles + 1,
                  $sformatf("%s reads the counted window within one count, an edge on a clock edge", name));
        else
            check(code == cycles, $sformatf("%s reads exactly the counted window", name));
        check(predicted - code < 1.0 && code - predicted < 1.0,
              $sformatf("%s reads 32 measured periods within one count (%0.2f)", name, predicted));
        check(error === !in_range, $sformatf("%s flags error only outside 1024 to 8190", name));
        if (near)
            check(done_latency >= START_LATENCY - 1 && done_latency <= START_LATENCY + 1,
                  $sformatf("%s raises done within a cycle of the third clock edge after the last edge", name));
        else
            check(done_latency == START_LATENCY,
                  $sformatf("%s raises done at the third clock edge after the last edge (%0d)",
                            name, done_latency));
        if (trim == TRIMMED_WORD)
            check(time_us < 500.0, $sformatf("%s converts within 500 us", name));
        check(wake_ns > WAKE_CYCLES * CLOCK_NS - 0.01 && wake_ns < WAKE_CYCLES * CLOCK_NS + 0.01,
              $sformatf("%s raises osc_en 800 cycles after en (%0.1f ns)", name, wake_ns));
    endtask

    task automatic check_readings(input string label);
        $display("  readings %s", label);
        check_reading({"0 degC ", label}, cold.code, cold.error, cold.done, cold.busy, cold.en,
                      cold.osc_en, cold.window_cycles, cold.window_ns, cold.window_edges,
                      cold.window_near, cold.done_cycles - cold.last_cycles,
                      (cold.done_ns - cold.start_ns) / 1000.0, cold.wake_ns);
        check_reading({"27 degC ", label}, room.code, room.error, room.done, room.busy, room.en,
                      room.osc_en, room.window_cycles, room.window_ns, room.window_edges,
                      room.window_near, room.done_cycles - room.last_cycles,
                      (room.done_ns - room.start_ns) / 1000.0, room.wake_ns);
        check_reading({"70 degC ", label}, hot.code, hot.error, hot.done, hot.busy, hot.en,
                      hot.osc_en, hot.window_cycles, hot.window_ns, hot.window_edges,
                      hot.window_near, hot.done_cycles - hot.last_cycles,
                      (hot.done_ns - hot.start_ns) / 1000.0, hot.wake_ns);
        check(cold.code > room.code && room.code > hot.code,
              $sformatf("%s codes fall with temperature (%0d, %0d, %0d)", label, cold.code,
                        room.code, hot.code));
    endtask

    // a watchdog end from a model period that the slice measured
    task automatic check_watchdog(input string name, input logic [12:0] code, input logic error,
                                  input logic done, input logic busy, input logic en,
                                  input logic osc_en, input real model_period_ns,
                                  input real time_us);
        real seen_period_ns;
        bit  gap_end;
        seen_period_ns = stall ? 0.0 : divide * model_period_ns;
        gap_end = stall || seen_period_ns > GAP_LIMIT * CLOCK_NS;
        $display("  %s: model period %0.3f ns, girth_ctrl sees %0.3f ns, code %0d, error %0d, %0.2f us",
                 name, model_period_ns, seen_period_ns, code, error, time_us);
        check(done === 1'b1 && busy === 1'b0 && en === 1'b0 && osc_en === 1'b0,
              {name, " ends idle with done"});
        check(error === 1'b1 && code == 13'(CODE_FULL), {name, " ends in error with 8191"});
        if (!stall)
            check(model_period_ns > 0.0, {name, " model oscillates under the divider"});
        if (gap_end)
            check(time_us > 130.0 && time_us < 135.0,
                  $sformatf("%s ends by the 256-cycle gap watchdog", name));
        else
            check(time_us > 598.0 && time_us < 603.0,
                  $sformatf("%s ends by the 4000-cycle watchdog", name));
    endtask

    task automatic check_watchdogs(input string label);
        $display("  watchdog %s", label);
        check_watchdog({"0 degC ", label}, cold.code, cold.error, cold.done, cold.busy, cold.en,
                       cold.osc_en, cold.model_period_ns, (cold.done_ns - cold.start_ns) / 1000.0);
        check_watchdog({"27 degC ", label}, room.code, room.error, room.done, room.busy, room.en,
                       room.osc_en, room.model_period_ns, (room.done_ns - room.start_ns) / 1000.0);
        check_watchdog({"70 degC ", label}, hot.code, hot.error, hot.done, hot.busy, hot.en,
                       hot.osc_en, hot.model_period_ns, (hot.done_ns - hot.start_ns) / 1000.0);
    endtask

    function automatic bit all_reset();
        return {cold.en, cold.osc_en, cold.busy, cold.done, cold.error, cold.code,
                room.en, room.osc_en, room.busy, room.done, room.error, room.code,
                hot.en, hot.osc_en, hot.busy, hot.done, hot.error, hot.code} === '0;
    endfunction

    function automatic bit all_idle();
        return {cold.en, cold.osc_en, cold.busy, room.en, room.osc_en, room.busy,
                hot.en, hot.osc_en, hot.busy} === '0;
    endfunction

    function automatic int rises(input int cold_count, input int room_count, input int hot_count);
        return (cold_count == room_count && room_count == hot_count) ? cold_count : -1;
    endfunction

    initial begin
        real started_ns;
        int  edges_to_busy;
        int  edges_to_clear;
        int  en_before;
        int  osc_en_before;
        int  done_before;
        logic [38:0] held;

        if (!$value$plusargs("case=%s", selected))
            selected = "all";
        $display("girth_ctrl testbench around girth_analog, case %s", selected);

        // reset
        #(CLOCK_NS * 4.1);
        rst_n = 1'b1;
        #(CLOCK_NS * 4);

        // codes at 0, 27 and 70 degC for three trim words
        if (enabled("codes")) begin
            $display("case codes: words 19, 0 and 31");
            trim = 5'd19;
            convert();
            check_readings("word 19");
            trim = 5'd0;
            convert();
            check_readings("word 0");
            trim = 5'd31;
            convert();
            check_readings("word 31");
            trim = 5'd19;
        end

        // stalled ramp and divided oscillators
        if (enabled("watchdog")) begin
            $display("case watchdog: ramp held, osc divided by 6 and by 3");
            stall = 1'b1;
            convert();
            check_watchdogs("stalled");
            stall = 1'b0;
            divide = 6;
            convert();
            check_watchdogs("divided by 6");
            divide = 3;
            convert();
            check_watchdogs("divided by 3");
            divide = 1;
            convert();
            check_readings("after the watchdogs");
        end

        // stale done straight after start
        if (enabled("stale")) begin
            $display("case stale: a host polling done straight after start");
            convert();
            #(CLOCK_NS * 5.7);
            start = 1'b1;
            started_ns = $realtime;
            edges_to_busy = 0;
            edges_to_clear = 0;
            check(all_done() && cold.busy === 1'b0, "done still shows the last conversion as start rises");
            while (!all_busy() && edges_to_busy < 10) begin
                @(posedge clk);
                #1;
                edges_to_busy++;
                if (edges_to_busy < START_LATENCY)
                    check(all_done(), $sformatf("done holds at clock edge %0d after start", edges_to_busy));
            end
            while ((cold.done !== 1'b0 || room.done !== 1'b0 || hot.done !== 1'b0) && edges_to_clear < 10) begin
                @(posedge clk);
                #1;
                edges_to_clear++;
            end
            $display("  busy rose at clock edge %0d after start, done fell %0d edges later",
                     edges_to_busy, edges_to_clear);
            check(edges_to_busy == START_LATENCY, "busy rises at the third clock edge after start");
            check(edges_to_clear == 0, "done falls on the edge that raises busy");
            start = 1'b0;
            finish(started_ns);
            check_readings("after a stale done");
            check(cold.overlaps == 0 && room.overlaps == 0 && hot.overlaps == 0,
                  "busy and done are never high together");
        end

        // start again while busy, in the wake and in the count
        if (enabled("busy")) begin
            $display("case busy: start pulsed in the wake, then raised in the count and held past done");
            en_before = rises(cold.en_rises, room.en_rises, hot.en_rises);
            osc_en_before = rises(cold.osc_en_rises, room.osc_en_rises, hot.osc_en_rises);
            done_before = rises(cold.done_rises, room.done_rises, hot.done_rises);
            launch(started_ns);
            #50_000.3;
            start = 1'b1;
            repeat (6) @(posedge clk);
            #7.0;
            start = 1'b0;
            #150_000.0;
            start = 1'b1;
            finish(started_ns);
            check(rises(cold.en_rises, room.en_rises, hot.en_rises) == en_before + 1,
                  "en rises once for the conversion");
            check(rises(cold.osc_en_rises, room.osc_en_rises, hot.osc_en_rises) == osc_en_before + 1,
                  "osc_en rises once for the conversion");
            check(rises(cold.done_rises, room.done_rises, hot.done_rises) == done_before + 1,
                  "done rises once for the conversion");
            check_readings("with start raised while busy");
            repeat (20) @(posedge clk);
            #1;
            check(all_done() && all_idle(), "start held high past done starts nothing");
            start = 1'b0;
            convert();
            check_readings("after start while busy");
        end

        // reset in the wake and in the count
        if (enabled("reset")) begin
            $display("case reset: rst_n asserted 50 us and 250 us after start");
            for (int step = 0; step < 2; step++) begin
                launch(started_ns);
                #((step == 0 ? 50_000.0 : 250_000.0) - ($realtime - started_ns) + 37.0);
                if (step == 0)
                    check(all_busy() && {cold.osc_en, room.osc_en, hot.osc_en} === 3'b000,
                          "reset 0 arrives in the wake");
                else
                    check(all_busy() && {cold.osc_en, room.osc_en, hot.osc_en} === 3'b111,
                          "reset 1 arrives in the count");
                rst_n = 1'b0;
                #1;
                check(all_reset(), $sformatf("reset %0d clears every output at once", step));
                repeat (5) @(posedge clk);
                #41.0;
                rst_n = 1'b1;
                repeat (40) @(posedge clk);
                #1;
                check(all_reset(), $sformatf("reset %0d leaves girth_ctrl idle after release", step));
                convert();
                check_readings($sformatf("after reset %0d", step));
            end
        end

        // clock stopped while idle and restarted before start
        if (enabled("clock")) begin
            $display("case clock: clk stopped while idle, restarted 4 cycles before start");
            for (int level = 0; level < 2; level++) begin
                @(posedge clk);
                if (level == 0)
                    @(negedge clk);
                held = {cold.code, room.code, hot.code};
                clock_running = 1'b0;
                #50_000.0;
                check({cold.code, room.code, hot.code} === held && all_done() && all_idle(),
                      $sformatf("outputs hold while the clock stops at level %0d", level));
                clock_running = 1'b1;
                repeat (4) @(posedge clk);
                convert();
                check_readings($sformatf("after a stop at level %0d", level));
            end
        end

        check(cold.wake_toggles == 0 && room.wake_toggles == 0 && hot.wake_toggles == 0,
              "osc holds while the ramp is held discharged");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
