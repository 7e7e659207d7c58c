// S3 built from S0 = (+) by repeated concatenation with the complement, 1 where the sign is -,
// included inside a testbench module as the reference that fractal must match

reg reference [0:7];
integer length, position;
initial begin
  reference[0] = 1'b0;
  for (length = 1; length < 8; length = length * 2)
    for (position = 0; position < length; position = position + 1)
      reference[length + position] = ~reference[position];
end
