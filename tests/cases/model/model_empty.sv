// Stand-in for the model: the test tops below do not instantiate it
module notavo_model;
endmodule
