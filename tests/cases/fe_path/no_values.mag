magic
tech sky130A
magscale 1 2
<< metal2 >>
rect 0 0 60 60
<< end >>
