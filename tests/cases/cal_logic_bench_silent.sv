module cal_logic_tb;
  initial $finish;
endmodule
