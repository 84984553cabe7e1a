// Reference functions of the encoder's benches: thermometer codes and the three-input majority

function automatic logic [15:1] thermometer(int level);
  logic [15:1] code = '0;
  for (int k = 1; k <= level; k++)
    code[k] = 1'b1;
  return code;
endfunction

function automatic logic [15:1] majority(logic [15:1] code);
  logic [16:0] padded = {1'b0, code, 1'b1};
  logic [15:1] fixed;
  for (int k = 1; k <= 15; k++)
    fixed[k] = (int'(padded[k-1]) + int'(padded[k]) + int'(padded[k+1])) >= 2;
  return fixed;
endfunction

function automatic int ones(logic [15:1] code);
  int count = 0;
  for (int k = 1; k <= 15; k++)
    count += int'(code[k]);
  return count;
endfunction
