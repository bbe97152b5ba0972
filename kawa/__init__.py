"""kawa-carry: adder and carry cells for IHP SG13G2, and the generator that draws them."""
