// shared by the trim register's testbenches; needs checks, failures, clk and PERIOD in scope

  task automatic check(input bit pass, input string what);
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  task automatic clock_edge();
    #(PERIOD / 2) clk = 1;
    #(PERIOD / 2) clk = 0;
  endtask
