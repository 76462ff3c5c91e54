// girth_ctrl testbench

`timescale 1ns/1ps

module girth_ctrl_tb;

    localparam real CLOCK_NS      = 125.0;
    localparam real TRIP_WIDTH_NS = 20.0;
    localparam int  START_LATENCY = 3;
    localparam real TIMEOUT_NS    = 1_000_000.0;

    logic        clk = 1'b0;
    logic        clock_running = 1'b1;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        trip = 1'b0;
    logic        osc = 1'b0;
    logic        en, osc_en, busy, done, error;
    logic [12:0] code;

    real osc_period_ns = 8000.0;
    real osc_phase_ns  = 0.0;
    real osc_first_ns  = 0.0;
    bit  osc_stalled   = 1'b0;

    int  checks = 0;
    int  failures = 0;
    int  overlap_events = 0;
    int  idle_gated_edges = 0;
    int  edges_since_osc = 0;
    int  osc_to_done_edges = 0;
    real en_rise_ns = 0.0;
    real wake_ns = 0.0;
    string selected;

    girth_ctrl dut (
        .clk   (clk),
        .rst_n (rst_n),
        .start (start),
        .osc   (osc),
        .en    (en),
        .osc_en(osc_en),
        .code  (code),
        .busy  (busy),
        .done  (done),
        .error (error)
    );

    // run the 8 MHz clock while allowed
    always begin
        #(CLOCK_NS / 2.0);
        if (clock_running)
            clk = ~clk;
    end

    // toggle osc once per trip as the analog does
    always @(posedge trip)
        osc <= ~osc;

    // fire 20 ns trips once the ramp is released, the first one early if asked
    initial forever begin
        @(posedge osc_en);
        #(osc_phase_ns);
        if (osc_first_ns > 0.0 && !osc_stalled) begin
            #(osc_first_ns);
            trip = 1'b1;
            #(TRIP_WIDTH_NS);
            trip = 1'b0;
        end
        while (osc_en === 1'b1 && !osc_stalled) begin
            #(osc_period_ns - TRIP_WIDTH_NS);
            if (osc_en !== 1'b1)
                break;
            trip = 1'b1;
            #(TRIP_WIDTH_NS);
            trip = 1'b0;
        end
    end

    // watch wake time, stale done and the idle clock
    always @(posedge en)
        en_rise_ns = $realtime;

    always @(posedge osc_en)
        wake_ns = $realtime - en_rise_ns;

    always @(busy or done)
        if (busy === 1'b1 && done === 1'b1)
            overlap_events++;

    always @(osc)
        edges_since_osc = 0;

    always @(posedge clk)
        edges_since_osc++;

    always @(posedge done)
        osc_to_done_edges = edges_since_osc;

    always @(posedge dut.gated_clk)
        if (rst_n === 1'b1 && dut.busy !== 1'b1 && dut.start_request !== 1'b1)
            idle_gated_edges++;

    `include "checks.svh"

    // run one conversion as a host that waits for busy before done
    task automatic convert(input real period_ns, input real phase_ns, input bit stalled,
                           output logic [12:0] read_code, output logic read_error,
                           output real time_us);
        real started_ns;
        osc_period_ns = period_ns;
        osc_phase_ns  = phase_ns;
        osc_stalled   = stalled;
        #(CLOCK_NS * 3.3);
        start = 1'b1;
        started_ns = $realtime;
        while (busy !== 1'b1 && $realtime - started_ns < TIMEOUT_NS)
            @(posedge clk);
        start = 1'b0;
        while (done !== 1'b1 && $realtime - started_ns < TIMEOUT_NS)
            @(posedge clk);
        time_us    = ($realtime - started_ns) / 1000.0;
        read_code  = code;
        read_error = error;
        $display("  period %0.3f us, phase %0.3f ns, stalled %0d: code %0d, error %0d, done %0d, %0.2f us",
                 period_ns / 1000.0, phase_ns, stalled, read_code, read_error, done, time_us);
    endtask

    task automatic check_idle(input string name);
        check(done === 1'b1 && busy === 1'b0 && en === 1'b0 && osc_en === 1'b0,
              {name, " ends idle with done"});
    endtask

    initial begin
        logic [12:0] read_code;
        logic        read_error;
        real         time_us;
        real         started_ns;
        int          edges_to_busy;
        int          edges_to_clear;

        if (!$value$plusargs("case=%s", selected))
            selected = "all";
        $display("girth_ctrl testbench, case %s", selected);

        // reset
        #(CLOCK_NS * 4.1);
        rst_n = 1'b1;
        #(CLOCK_NS * 4);

        // DR-1 trips at exactly 64 cycles, swept in phase
        if (enabled("phase")) begin
            $display("case phase: 20 ns trips at 64 cycles, 16 phases");
            for (int step = 0; step < 16; step++) begin
                convert(8000.0, step * CLOCK_NS / 16.0, 1'b0, read_code, read_error, time_us);
                check(read_code >= 2047 && read_code <= 2049 && read_error === 1'b0,
                      $sformatf("phase %0d reads 2048 within one count", step));
            end
        end

        // DR-7 stalled, slow and fast oscillators
        if (enabled("watchdog")) begin
            $display("case watchdog: stalled, 40 us, 24 us, 4 us and 3.9 us oscillators");
            convert(8000.0, 0.0, 1'b1, read_code, read_error, time_us);
            check(read_error === 1'b1 && read_code == 13'd8191, "stalled ends in error with 8191");
            check_idle("stalled");
            check(time_us > 130.0 && time_us < 135.0, "stalled ends by the 256-cycle gap watchdog");

            convert(40000.0, 0.0, 1'b0, read_code, read_error, time_us);
            check(read_error === 1'b1 && read_code == 13'd8191, "40 us ends in error with 8191");
            check_idle("40 us");
            check(time_us > 130.0 && time_us < 135.0, "40 us ends by the 256-cycle gap watchdog");

            convert(24000.0, 0.0, 1'b0, read_code, read_error, time_us);
            check(read_error === 1'b1 && read_code == 13'd8191, "24 us ends in error with 8191");
            check_idle("24 us");
            check(time_us > 598.0 && time_us < 603.0, "24 us ends by the 4000-cycle watchdog");

            osc_first_ns = 10000.0;
            convert(32000.0, 30.0, 1'b0, read_code, read_error, time_us);
            check(read_error === 1'b1 && time_us > 598.0,
                  "gaps of exactly 256 cycles pass the gap watchdog");
            convert(32125.0, 30.0, 1'b0, read_code, read_error, time_us);
            check(read_error === 1'b1 && read_code == 13'd8191 && time_us < 150.0,
                  "a gap of 257 cycles ends by the gap watchdog");
            osc_first_ns = 0.0;

            convert(4000.0, 30.0, 1'b0, read_code, read_error, time_us);
            check(read_error === 1'b0 && read_code == 13'd1024, "4 us reads 1024, the lowest valid code");
            check_idle("4 us");
            convert(3900.0, 30.0, 1'b0, read_code, read_error, time_us);
            check(read_error === 1'b1 && read_code == 13'd998, "3.9 us ends in error, out of range");
            check_idle("3.9 us");
        end

        // normal conversions at 8 and 9 us
        if (enabled("normal")) begin
            $display("case normal: 8 us and 9 us periods");
            convert(8000.0, 40.0, 1'b0, read_code, read_error, time_us);
            check(read_code == 13'd2048 && read_error === 1'b0, "8 us reads exactly 2048");
            check_idle("8 us");
            check(osc_to_done_edges == 3,
                  $sformatf("done rises at the third clock edge after the last trip (%0d)", osc_to_done_edges));
            check(wake_ns == 800 * CLOCK_NS, $sformatf("osc_en rises 800 cycles after en (%0.1f ns)", wake_ns));

            convert(9000.0, 70.0, 1'b0, read_code, read_error, time_us);
            check(read_code == 13'd2304 && read_error === 1'b0, "9 us reads exactly 2304");
            check_idle("9 us");
            check(time_us < 500.0, $sformatf("9 us converts within 500 us (%0.2f us)", time_us));
        end

        // stale done straight after start
        if (enabled("stale")) begin
            $display("case stale: a host polling done straight after start");
            convert(8000.0, 10.0, 1'b0, read_code, read_error, time_us);
            #(CLOCK_NS * 5.7);
            start = 1'b1;
            started_ns = $realtime;
            edges_to_busy = 0;
            edges_to_clear = 0;
            while (busy !== 1'b1 && edges_to_busy < 10) begin
                @(posedge clk);
                #1;
                edges_to_busy++;
            end
            while (done !== 1'b0 && edges_to_clear < 10) begin
                @(posedge clk);
                #1;
                edges_to_clear++;
            end
            $display("  busy rose at clock edge %0d after start, done fell %0d edges later",
                     edges_to_busy, edges_to_clear);
            check(edges_to_busy == START_LATENCY, "busy rises at the third clock edge after start");
            check(edges_to_clear == 0, "done falls on the edge that raises busy");
            start = 1'b0;
            while (done !== 1'b1 && $realtime - started_ns < TIMEOUT_NS)
                @(posedge clk);

            convert(9000.0, 0.0, 1'b0, read_code, read_error, time_us);
            check(read_code >= 2303 && read_code <= 2305, "a host waiting for busy reads the new code");
            check(overlap_events == 0, "busy and done are never high together");
        end

        // clock stopped while idle and restarted before start
        if (enabled("clock")) begin
            $display("case clock: clk stopped while idle, restarted 4 cycles before start");
            for (int level = 0; level < 2; level++) begin
                @(posedge clk);
                if (level == 0)
                    @(negedge clk);
                clock_running = 1'b0;
                #50_000.0;
                clock_running = 1'b1;
                repeat (4) @(posedge clk);
                convert(8000.0, 20.0, 1'b0, read_code, read_error, time_us);
                check(done === 1'b1 && read_error === 1'b0 && read_code >= 2047 && read_code <= 2049,
                      $sformatf("conversion after a stop at level %0d reads 2048", level));
            end
        end

        check(idle_gated_edges == 0, $sformatf("gated clock quiet while idle (%0d edges)", idle_gated_edges));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
