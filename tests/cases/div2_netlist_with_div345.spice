* leaf blocks for the div2 bench tests
.include div2_leaf_div345.spice
