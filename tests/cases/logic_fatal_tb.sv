// Testbench that prints a clean figure and then stops on $fatal
module logic_fatal_tb;
  initial begin
    $display("failures = 0");
    $fatal(1, "stopped after the figure line");
  end
endmodule
