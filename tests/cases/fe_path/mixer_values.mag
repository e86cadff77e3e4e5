magic
tech sky130A
magscale 1 2
<< metal2 >>
rect 0 0 60 60
<< properties >>
string generator mimga mixer {w 2.00 l 0.15 fingers 4 dummies 1}
<< end >>
