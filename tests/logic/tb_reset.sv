// Reset testbench of the calibration logic, counting unknown outputs from reset onwards.
`timescale 1ns / 1ps

module tb_reset;

    localparam real CLK_NS     = 50.0;
    localparam real OSC_HALF   = 24.15;  // 20.7 MHz, unrelated to clk
    localparam int  RUN_CYCLES = 1400;   // the enabled copy reaches done at about 1110
    localparam int  COPIES     = 6;
    localparam int  UNRESET    = 4;      // held out of reset, so its outputs must stay unknown
    localparam int  STOPPED    = 5;      // its oscillator never runs

    // Every copy has its own inputs and starts with its registers unknown.
    // Copy 0 stays idle, copy 1 has en high through reset, copy 2 starts a
    // calibration and drops en in the window, copy 3 is reset in the window,
    // copy 5 calibrates in full with its oscillator stopped.
    logic                   clk = 1'b0;
    logic                   osc = 1'b0;
    logic [COPIES-1:0]      rst_n = '1;
    logic [COPIES-1:0]      en = '0;
    logic [COPIES-1:0]      warm = '0;
    logic [COPIES-1:0][6:0] code_in = '0;
    logic [COPIES-1:0][6:0] code;
    logic [COPIES-1:0]      done;
    logic [COPIES-1:0]      err;
    logic [COPIES-1:0]      win;
    logic [COPIES-1:0]      cal;
    logic [COPIES-1:0]      kick;

    // The stopped copy is the last, so its oscillator input is the top bit.
    wire [COPIES-1:0] osc_in = {1'b0, {(COPIES - 1){osc}}};

    for (genvar index = 0; index < COPIES; index++) begin : copy
        situtune_cal dut (
            .clk     (clk),
            .rst_n   (rst_n[index]),
            .en      (en[index]),
            .warm    (warm[index]),
            .code_in (code_in[index]),
            .osc     (osc_in[index]),
            .code    (code[index]),
            .done    (done[index]),
            .err     (err[index]),
            .win     (win[index]),
            .cal     (cal[index]),
            .kick    (kick[index])
        );
    end

    always #(CLK_NS / 2) clk = ~clk;

    initial begin
        #3.7;
        forever #(OSC_HALF) osc = ~osc;
    end

    // SAMPLING
    // A copy is sampled at every edge of clk and osc and at every change of
    // its outputs, from 1 ps after its first reset assertion. Each vector is
    // reduced on its own, because Icarus 13 gives $isunknown of a
    // concatenation wrongly.
    logic [COPIES-1:0] checking = '0;
    int                samples [COPIES];
    int                unknown [COPIES];
    logic [COPIES-1:0] cal_seen = '0;

    function automatic bit is_unknown(input int index);
        return (^code[index]) === 1'bx || (^done[index]) === 1'bx || (^err[index]) === 1'bx
            || (^win[index]) === 1'bx || (^cal[index]) === 1'bx || (^kick[index]) === 1'bx;
    endfunction

    task automatic sample(input int index);
        if (checking[index]) begin
            samples[index]++;
            if (is_unknown(index)) begin
                if (unknown[index] < 5 && index != UNRESET)
                    $display("unknown output in copy %0d at %0t: code %b done %b err %b win %b cal %b kick %b",
                             index, $realtime, code[index], done[index], err[index], win[index],
                             cal[index], kick[index]);
                unknown[index]++;
            end
            if (cal[index] === 1'b1)
                cal_seen[index] = 1'b1;
        end
    endtask

    for (genvar index = 0; index < COPIES; index++) begin : probe
        initial begin
            samples[index] = 0;
            unknown[index] = 0;
        end

        always @(clk or osc or code[index] or done[index] or err[index] or win[index] or cal[index] or kick[index])
            sample(index);

        always @(negedge rst_n[index]) #0.001 checking[index] = 1'b1;
    end

    // STIMULUS

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Reset is asserted before the first clk edge and released 7 ns after
    // a rising edge of clk, with each copy at its own offset from osc.
    task automatic power_up(input int index);
        #(5.0 + 2.3 * index) rst_n[index] = 1'b0;
        cycles(4);
        #7 rst_n[index] = 1'b1;
    endtask

    initial begin
        power_up(0);
    end

    initial begin
        en[1]      = 1'b1;
        warm[1]    = 1'b1;
        code_in[1] = 7'b1010101;
        power_up(1);
    end

    // en rises 20 cycles after release and falls 120 cycles after that,
    // inside the first counting window.
    initial begin
        power_up(2);
        cycles(20);
        @(negedge clk) en[2] = 1'b1;
        cycles(120);
        @(negedge clk) en[2] = 1'b0;
    end

    // The second reset falls 100 cycles into the calibration, inside the
    // window, and en is dropped while it is held.
    initial begin
        code_in[3] = 7'b0111000;
        power_up(3);
        cycles(20);
        @(negedge clk) en[3] = 1'b1;
        cycles(100);
        #11 rst_n[3] = 1'b0;
        cycles(2);
        en[3] = 1'b0;
        cycles(2);
        #7 rst_n[3] = 1'b1;
    end

    // A stopped oscillator must still end the search, with err set.
    initial begin
        en[STOPPED] = 1'b1;
        power_up(STOPPED);
    end

    // Copy 4 gets no reset, so the sampling starts at a forced time.
    initial begin
        #6 checking[UNRESET] = 1'b1;
    end

    // RESULT

    int total_samples = 0;
    int total_unknown = 0;
    int faults = 0;

    initial begin
        cycles(RUN_CYCLES);
        #1;

        for (int index = 0; index < COPIES; index++) begin
            $display("copy %0d: %0d samples, %0d unknown", index, samples[index], unknown[index]);
            if (samples[index] < 2 * RUN_CYCLES) begin
                $display("FAIL copy %0d was sampled %0d times", index, samples[index]);
                faults++;
            end
        end

        // The situations must have happened, or the test proves nothing.
        if (cal_seen[0] !== 1'b0) begin
            $display("FAIL copy 0 entered calibration with en low");
            faults++;
        end
        if (cal_seen[3:1] !== 3'b111) begin
            $display("FAIL a calibration did not start (copies 1 to 3: %b)", cal_seen[3:1]);
            faults++;
        end
        if (done[1] !== 1'b1 || cal[2] !== 1'b0 || cal[3] !== 1'b0) begin
            $display("FAIL copy 1 did not finish, or copy 2 or 3 did not abort");
            faults++;
        end
        if (done[STOPPED] !== 1'b1 || err[STOPPED] !== 1'b1 || cal_seen[STOPPED] !== 1'b1) begin
            $display("FAIL copy %0d with its oscillator stopped did not end with done and err", STOPPED);
            faults++;
        end
        if (unknown[UNRESET] == 0) begin
            $display("FAIL the copy held out of reset showed no unknown output");
            faults++;
        end

        for (int index = 0; index < COPIES; index++) begin
            if (index != UNRESET) begin
                total_samples += samples[index];
                total_unknown += unknown[index];
            end
        end
        $display("%0d faults in the test itself", faults);
        $display("reset: %0d unknown of %0d samples", total_unknown, total_samples);
        $finish(0);
    end

endmodule
