# Finger widths of the sweeps, written by `lasvo characterise`
set widths {mtk 2.0 mtn 2.145 bias_n 2.0 bias_nb 2.0 bias_p 2.0}
