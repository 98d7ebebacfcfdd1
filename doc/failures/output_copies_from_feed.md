# Output copies from the feed devices limited the bandwidth

The first subtractor copied each loop's feed device, whose current is IB + IP only inside the loop's own bandwidth. With the loop crossing over near 10 MHz, the Iy to output response had a notch near 10 MHz and peaked up to 2.5 times at the edge of the range.

Fix: the output copies mirror each loop's M12 instead. In a balanced pair IN(+Iin) + IN(-Iin) equals the pair's IP + IN, so the copies carry 2 IB + Iin^2/(8 IB) without waiting for the loop.
