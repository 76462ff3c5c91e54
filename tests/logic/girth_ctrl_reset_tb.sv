// girth_ctrl reset test

`timescale 1ns/1ps

module girth_ctrl_reset_tb;

    localparam real CLOCK_NS = 125.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        start = 1'bx;
    logic        osc = 1'bx;
    logic        en, osc_en, busy, done, error;
    logic [12:0] code;
    logic [17:0] outputs;
    logic [17:0] unknown = '0;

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

    assign outputs = {en, osc_en, code, busy, done, error};

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // mark every output bit that is X or Z at a clock edge
    task automatic sample(input string phase, input int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #1;
            for (int bit_index = 0; bit_index < 18; bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                    unknown[bit_index] = 1'b1;
        end
        $display("  %s: outputs %b", phase, outputs);
    endtask

    initial begin
        int count;

        $display("girth_ctrl reset test");

        // power up with every input unknown
        #(CLOCK_NS * 3.2);
        $display("  power-up: outputs %b", outputs);

        // assert reset while start and osc stay unknown
        rst_n = 1'b0;
        sample("reset asserted, start and osc unknown", 8);

        // release reset with start low and osc unknown
        start = 1'b0;
        #(CLOCK_NS * 2.6);
        rst_n = 1'b1;
        sample("reset released, osc unknown", 40);

        count = 0;
        for (int bit_index = 0; bit_index < 18; bit_index++)
            count += unknown[bit_index];
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
