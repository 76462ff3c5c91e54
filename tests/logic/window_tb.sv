// girth_ctrl window testbench

`timescale 1ns/1ps

module window_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        osc = 1'b0;
    logic        en, osc_en, busy, done, error;
    logic [12:0] code;

    string       edge_file;
    int          handle;
    real         edge_ns;
    real         en_ns = 0.0;
    real         osc_en_ns = 0.0;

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

    // run the clock as the conversion deck does, first rising edge at 201 ns
    initial begin
        #201.0;
        forever begin
            clk = 1'b1;
            #62.5;
            clk = 1'b0;
            #62.5;
        end
    end

    // release reset and raise start at the conversion deck's times
    initial begin
        #501.0;
        rst_n = 1'b1;
        #530.0;
        start = 1'b1;
        #1970.0;
        start = 1'b0;
    end

    always @(posedge en)
        en_ns = $realtime;

    always @(posedge osc_en)
        osc_en_ns = $realtime;

    // toggle osc at each listed time
    initial begin
        if (!$value$plusargs("edges=%s", edge_file)) begin
            $display("no +edges file");
            $finish;
        end
        handle = $fopen(edge_file, "r");
        if (handle == 0) begin
            $display("cannot open %s", edge_file);
            $finish;
        end
        while ($fscanf(handle, "%f\n", edge_ns) == 1) begin
            if (edge_ns < $realtime) begin
                $display("edge at %0.3f ns is out of order", edge_ns);
                $finish;
            end
            #(edge_ns - $realtime);
            osc = ~osc;
        end
        $fclose(handle);
    end

    // report the conversion once done rises
    initial begin
        @(posedge done);
        #1.0;
        $display("en_ns = %0.3f", en_ns);
        $display("osc_en_ns = %0.3f", osc_en_ns);
        $display("code = %0d", code);
        $display("error = %0d", error);
        $finish;
    end

    initial begin
        #2_000_000.0;
        $display("no done within 2 ms");
        $finish;
    end

endmodule
