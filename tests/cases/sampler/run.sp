* sampler bench deck as the post script finds it
xq1 c b e 0 npn13G2 Nx=1 selft=0
xq2 c b e 0 npn13G2 Nx=1 selft=0
.end
