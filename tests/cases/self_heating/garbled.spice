* a selft that is not a number
XQ1 c b e 0 npn13G2 Nx=1 selft={heat}
