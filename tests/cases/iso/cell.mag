magic
tech ihp-sg13g2
magscale 1 2
<< dnwell >>
rect 100 200 3960 3396
<< labels >>
<< end >>
