module kawa_probe (a, b, ci, s, co);
  input a, b, ci;
  output s, co;

  kawa_fa_1 fa_0 (.A(a), .B(b), .CI(ci), .S(s));
endmodule
