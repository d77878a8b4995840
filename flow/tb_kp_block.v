// Testbench of kp_block (flow/kp_block.v), for the RTL and for the routed
// netlist alike (Icarus, kit Verilog and kudu_pulse models).  It checks, with
// its own reference, that
//   - the shift register moves a pseudo-random pattern through every latch:
//     after sclk rise n, a_l1 = din(n), a_l2 = din(n-1), a_l3 = din(n-2),
//     a_t = b_l1 = din(n-3), b_l2 = din(n-4), b_l3 = din(n-5), b_t = din(n-6),
//     dout = din(n-7) (din(n) = din sampled at sclk rise n);
//   - after c clk rises since reset, {div_q, div_4.Q .. div_1.Q} = -c mod 32
//     (each stage divides by 2 and toggles on the rise of the one before, so
//     the chain counts down) and cnt = c mod 4;
//   - d23_q has a period of 2 clk cycles with mc = 0 and 3 with mc = 1.
// Prints one "KP_SIM ..." line per check group and "KP_SIM PASS" or
// "KP_SIM FAIL n" at the end.  Periods as in flow/kp_block.sdc.
`timescale 1ns / 1ps

module tb_kp_block;
    localparam real CLK_HALF = 2.0;      // clk 4 ns
    localparam real SCLK_PERIOD = 8.0;   // sclk 8 ns
    localparam integer NSHIFT = 40;      // sclk cycles of shifting
    localparam integer NDIV = 96;        // clk cycles of dividing

    reg clk = 1'b0, sclk = 1'b0, rst_n = 1'b1, din = 1'b0, mc = 1'b0;
    wire dout, div_q, d23_q;
    wire [1:0] cnt;
    integer errors = 0, checks_sr = 0, checks_div = 0, checks_23 = 0;

    kp_block dut (.clk(clk), .rst_n(rst_n), .sclk(sclk), .din(din), .mc(mc),
                  .dout(dout), .div_q(div_q), .d23_q(d23_q), .cnt(cnt));

    // The TSPC dividers without reset start unknown, as in silicon: give them a
    // state before the first clock edge (their models' q, see the cell models).
    initial begin
        dut.div_3.q = 1'b0;
        dut.div_4.q = 1'b0;
        dut.d23.q1 = 1'b0;
        dut.d23.q2 = 1'b0;
    end

    always #(CLK_HALF) clk = ~clk;                 // rises at 2, 6, 10, ...
    initial begin
        #1;
        forever begin sclk = 1'b1; #(SCLK_PERIOD / 2); sclk = 1'b0; #(SCLK_PERIOD / 2); end
    end                                            // rises at 1, 9, 17, ...

    // ---- shift register ----------------------------------------------------
    reg [15:0] lfsr = 16'hACE1;
    reg [63:0] hist = 64'b0;                       // hist[k] = din(n - k)
    integer n = 0;
    task expect_bit(input integer got, input integer want, input [8*8-1:0] name);
        begin
            checks_sr = checks_sr + 1;
            if (got !== want) begin
                errors = errors + 1;
                $display("KP_SIM FAIL shift: sclk cycle %0d %0s = %b, expected %b", n, name, got[0], want[0]);
            end
        end
    endtask
    always @(posedge sclk) if (rst_n) begin
        hist = {hist[62:0], din};                  // din as in_ff samples it
        n = n + 1;
        #(SCLK_PERIOD / 2 - 0.5);                  // every pulse is over
        if (n > 8) begin
            expect_bit(dut.a_l1.Q, hist[0], "a_l1");
            expect_bit(dut.a_l2.Q, hist[1], "a_l2");
            expect_bit(dut.a_l3.Q, hist[2], "a_l3");
            expect_bit(dut.a_t.Q,  hist[3], "a_t");
            expect_bit(dut.b_l1.Q, hist[3], "b_l1");
            expect_bit(dut.b_l2.Q, hist[4], "b_l2");
            expect_bit(dut.b_l3.Q, hist[5], "b_l3");
            expect_bit(dut.b_t.Q,  hist[6], "b_t");
            expect_bit(dout,       hist[7], "dout");
        end
    end
    always @(negedge sclk) begin                   // din changes half a cycle after sampling
        din = lfsr[0];
        lfsr = {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};
    end

    // ---- dividers and counter ----------------------------------------------
    integer c = 0;
    reg [4:0] chain_want;
    always @(posedge clk) if (rst_n) c = c + 1;
    always @(negedge clk) if (rst_n && c > 0 && c <= NDIV) begin
        checks_div = checks_div + 1;
        chain_want = 5'd0 - c[4:0];
        if ({div_q, dut.div_4.Q, dut.div_3.Q, dut.div_2.Q, dut.div_1.Q} !== chain_want || cnt !== c[1:0]) begin
            errors = errors + 1;
            $display("KP_SIM FAIL divide: after %0d clk rises div chain %b%b%b%b%b cnt %b, expected %b cnt %b",
                     c, div_q, dut.div_4.Q, dut.div_3.Q, dut.div_2.Q, dut.div_1.Q, cnt, chain_want, c[1:0]);
        end
    end

    // ---- divide-by-2/3 -------------------------------------------------------
    integer last_rise = -1, want23 = 0;
    always @(posedge d23_q) begin
        if (want23 != 0 && last_rise >= 0) begin
            checks_23 = checks_23 + 1;
            if (c - last_rise != want23) begin
                errors = errors + 1;
                $display("KP_SIM FAIL d23: period %0d clk cycles with mc=%b, expected %0d", c - last_rise, mc, want23);
            end
        end
        last_rise = c;
    end

    initial begin
        #0.5 rst_n = 1'b0;                         // an edge for the asynchronous resets
        #20.5 rst_n = 1'b1;                        // released at 21 ns, while clk = 0
        #(12 * 2 * CLK_HALF) want23 = 2;           // settled with mc = 0
        #(30 * 2 * CLK_HALF) begin mc = 1'b1; want23 = 0; end
        #(6 * 2 * CLK_HALF) want23 = 3;
        #(30 * 2 * CLK_HALF);
        wait (n >= NSHIFT + 8 && c >= NDIV);
        #1;
        $display("KP_SIM shift register: %0d latch and output checks over %0d sclk cycles", checks_sr, n);
        $display("KP_SIM dividers and counter: %0d checks over %0d clk cycles", checks_div, NDIV);
        $display("KP_SIM divide-by-2/3: %0d periods checked", checks_23);
        if (checks_sr == 0 || checks_div == 0 || checks_23 == 0) errors = errors + 1;
        if (errors == 0) $display("KP_SIM PASS");
        else $display("KP_SIM FAIL %0d", errors);
        $finish;
    end
endmodule
