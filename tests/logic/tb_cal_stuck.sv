// Calibration run with the oscillator held low from reset to done.
`timescale 1ns / 1ps

module tb_cal_stuck;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       warm = 1'b0;
    logic [6:0] code_in = 7'd0;
    logic       osc = 1'b0;
    logic [6:0] code;
    logic       done;
    logic       err;
    logic       win;
    logic       cal;
    logic       kick;

    situtune_cal dut (.*);

    always #25 clk = ~clk;

    int   cycle = 0;
    int   cal_cycle = -1;
    int   done_cycle = -1;
    int   windows = 0;
    int   win_high = 0;
    int   decided_count = -1;  // count_now at the last decision
    real  en_time = 0.0;
    real  done_time = 0.0;

    always @(posedge clk) begin
        cycle++;
        if (dut.count_open && dut.phase == 3 && dut.timer == 0)
            windows++;
        if (win)
            win_high++;
        if (dut.phase == 4 && dut.last_cycle)
            decided_count = dut.count_now;
    end

    initial begin
        repeat (3) @(posedge clk);
        #7 rst_n = 1'b1;
        repeat (4) @(posedge clk);
        #3 en = 1'b1;
        en_time = $realtime;
        wait (cal === 1'b1);
        cal_cycle = cycle;
        for (int i = 0; i < 5000; i++) begin
            @(posedge clk);
            #1;
            if (done === 1'b1) begin
                done_cycle = cycle;
                done_time = $realtime;
                break;
            end
        end
        $display("osc %b", osc);
        $display("done %b", done);
        $display("err %b", err);
        $display("cal %b", cal);
        $display("code %0d", code);
        $display("count %0d", decided_count);
        $display("windows %0d", windows);
        $display("win_high_cycles %0d", win_high);
        $display("cycles %0d", done_cycle < 0 ? -1 : done_cycle - cal_cycle);
        $display("done_us %.3f", done_cycle < 0 ? -1.0 : (done_time - en_time) / 1000.0);
        if (done === 1'b1 && err === 1'b1 && cal === 1'b0)
            $display("1 passed, 0 failed");
        else
            $display("0 passed, 1 failed");
        $finish(0);
    end

endmodule
