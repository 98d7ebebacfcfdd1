* zarwatt 11 x 11 input grid over +-10 uA as one DC sweep of vstep, 0 to 120
* A nested sweep of iix and iiy fell back to gmin stepping at every point; one sweep starts
* each point from the last, so row r = floor((k + 0.5)/11) sets iy and ix runs up when r is even
* and down when r is odd. Step 60 is zero input, where trim.sp reads the offset.
* Expressions are written out: with .func for the row, every point fell back to gmin stepping again.
vstep step 0 60
bix 0 ixs i = 2u*(1 - 2*(floor((v(step) + 0.5)/11) - 2*floor((v(step) + 0.5)/22)))*(v(step) - 11*floor((v(step) + 0.5)/11) - 5)
biy 0 iys i = 2u*(floor((v(step) + 0.5)/11) - 5)
