// One entry's term of the elastic buffer's read, a module of its own so that synthesis keeps it.
(* keep_hierarchy *)
module reef_elastic_term (
  input  logic [8:0] entry,
  input  logic       select,
  output logic [8:0] term_n     // low where the entry is selected and its bit is high
);

  assign term_n = ~(entry & {9{select}});

endmodule
