function automatic logic [15:0] preset(input int word);
  case (word)
     0: return 16'h0001;
     1: return 16'h8000;
     2: return 16'h2345;
    default: return 16'h0000;
  endcase
endfunction
