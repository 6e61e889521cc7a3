// Controller reset test

`timescale 1ns / 1ps

module ifc_ctrl_reset_tb;

    logic clk = 1'b0;
    logic rst_n, en, start, fire;

    logic        ana_en, cal, column_enable, done, busy, cal_error;
    logic [7:0]  code;
    logic [14:0] tcnt;

    ifc_ctrl controller (
        .clk           (clk),
        .rst_n         (rst_n),
        .en            (en),
        .start         (start),
        .fire          (fire),
        .ana_en        (ana_en),
        .cal           (cal),
        .column_enable (column_enable),
        .code          (code),
        .done          (done),
        .busy          (busy),
        .cal_error     (cal_error),
        .tcnt          (tcnt)
    );

    localparam int WIDTH = 29;

    wire [WIDTH-1:0] outputs = {ana_en, cal, column_enable, done, busy, cal_error, code, tcnt};

    // Name an output bit for the log
    function automatic string bit_name(int index);
        string name;
        case (index)
            28: name = "ana_en";
            27: name = "cal";
            26: name = "column_enable";
            25: name = "done";
            24: name = "busy";
            23: name = "cal_error";
            default: begin
                if (index >= 15) name = $sformatf("code[%0d]", index - 15);
                else name = $sformatf("tcnt[%0d]", index);
            end
        endcase
        return name;
    endfunction

    logic [WIDTH-1:0] seen_unknown = '0;
    int samples = 0;
    bit checking = 1'b0;

    always #5 clk = ~clk;

    // Record every unknown bit, sampled between clock edges and at every fire edge
    task automatic sample(string phase);
        samples++;
        for (int i = 0; i < WIDTH; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !seen_unknown[i]) begin
                seen_unknown[i] = 1'b1;
                $display("reset: %s is %b at %0t (%s)", bit_name(i), outputs[i], $time, phase);
            end
        end
    endtask

    string phase = "reset";

    always @(negedge clk) if (checking) sample(phase);
    always @(fire) if (checking) #0.1 sample(phase);

    // Toggle fire every 37 ns, off the clock grid
    bit firing = 1'b0;
    initial begin
        fire = 1'b0;
        forever begin
            #37;
            if (firing) fire = ~fire;
        end
    end

    initial begin
        int unknown;

        $timeformat(-9, 1, " ns", 12);

        // Assert reset with every input at a defined level
        rst_n = 1'b0;
        en = 1'b0;
        start = 1'b0;
        $display("reset: asserted with en, start and fire low");
        #20 checking = 1'b1;
        #100;

        // Toggle fire and raise en and start inside reset
        phase = "reset with fire toggling";
        $display("reset: fire toggling, en and start high");
        firing = 1'b1;
        en = 1'b1;
        start = 1'b1;
        #203;

        // Release off the clock edge and keep toggling
        phase = "after release";
        $display("reset: released at %0t", $time);
        rst_n = 1'b1;
        #2000;

        // Assert again in mid-run, then release with en low
        phase = "second reset";
        rst_n = 1'b0;
        #3 en = 1'b0;
        #200;
        phase = "after second release";
        $display("reset: released again at %0t with en low", $time);
        rst_n = 1'b1;
        #500;

        unknown = 0;
        for (int i = 0; i < WIDTH; i++) unknown += seen_unknown[i];
        $display("reset: %0d samples checked", samples);
        $display("unknown_outputs = %0d", unknown);
        $display("reset: finished");
        $finish;
    end

endmodule
