* one-hot code through kit buffers
.subckt code_select sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vccd vss code=8
Vcode15 level15 vss {vccd*(code==15)}
Rcode15 level15 in15 1k
xbuffer15 in15 vss vss vccd vccd sel15 sky130_fd_sc_hd__buf_2
Vcode14 level14 vss {vccd*(code==14)}
Rcode14 level14 in14 1k
xbuffer14 in14 vss vss vccd vccd sel14 sky130_fd_sc_hd__buf_2
Vcode13 level13 vss {vccd*(code==13)}
Rcode13 level13 in13 1k
xbuffer13 in13 vss vss vccd vccd sel13 sky130_fd_sc_hd__buf_2
Vcode12 level12 vss {vccd*(code==12)}
Rcode12 level12 in12 1k
xbuffer12 in12 vss vss vccd vccd sel12 sky130_fd_sc_hd__buf_2
Vcode11 level11 vss {vccd*(code==11)}
Rcode11 level11 in11 1k
xbuffer11 in11 vss vss vccd vccd sel11 sky130_fd_sc_hd__buf_2
Vcode10 level10 vss {vccd*(code==10)}
Rcode10 level10 in10 1k
xbuffer10 in10 vss vss vccd vccd sel10 sky130_fd_sc_hd__buf_2
Vcode9 level9 vss {vccd*(code==9)}
Rcode9 level9 in9 1k
xbuffer9 in9 vss vss vccd vccd sel9 sky130_fd_sc_hd__buf_2
Vcode8 level8 vss {vccd*(code==8)}
Rcode8 level8 in8 1k
xbuffer8 in8 vss vss vccd vccd sel8 sky130_fd_sc_hd__buf_2
Vcode7 level7 vss {vccd*(code==7)}
Rcode7 level7 in7 1k
xbuffer7 in7 vss vss vccd vccd sel7 sky130_fd_sc_hd__buf_2
Vcode6 level6 vss {vccd*(code==6)}
Rcode6 level6 in6 1k
xbuffer6 in6 vss vss vccd vccd sel6 sky130_fd_sc_hd__buf_2
Vcode5 level5 vss {vccd*(code==5)}
Rcode5 level5 in5 1k
xbuffer5 in5 vss vss vccd vccd sel5 sky130_fd_sc_hd__buf_2
Vcode4 level4 vss {vccd*(code==4)}
Rcode4 level4 in4 1k
xbuffer4 in4 vss vss vccd vccd sel4 sky130_fd_sc_hd__buf_2
Vcode3 level3 vss {vccd*(code==3)}
Rcode3 level3 in3 1k
xbuffer3 in3 vss vss vccd vccd sel3 sky130_fd_sc_hd__buf_2
Vcode2 level2 vss {vccd*(code==2)}
Rcode2 level2 in2 1k
xbuffer2 in2 vss vss vccd vccd sel2 sky130_fd_sc_hd__buf_2
Vcode1 level1 vss {vccd*(code==1)}
Rcode1 level1 in1 1k
xbuffer1 in1 vss vss vccd vccd sel1 sky130_fd_sc_hd__buf_2
Vcode0 level0 vss {vccd*(code==0)}
Rcode0 level0 in0 1k
xbuffer0 in0 vss vss vccd vccd sel0 sky130_fd_sc_hd__buf_2
.ends code_select

* code step at time at through the same buffers, 1 ns edges on the levels
.subckt code_step sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 vccd vss before=8 after=8 at=1
Vcode15 level15 vss pwl(0 {vccd*(before==15)} {at} {vccd*(before==15)} {at+1e-9} {vccd*(after==15)})
Rcode15 level15 in15 1k
xbuffer15 in15 vss vss vccd vccd sel15 sky130_fd_sc_hd__buf_2
Vcode14 level14 vss pwl(0 {vccd*(before==14)} {at} {vccd*(before==14)} {at+1e-9} {vccd*(after==14)})
Rcode14 level14 in14 1k
xbuffer14 in14 vss vss vccd vccd sel14 sky130_fd_sc_hd__buf_2
Vcode13 level13 vss pwl(0 {vccd*(before==13)} {at} {vccd*(before==13)} {at+1e-9} {vccd*(after==13)})
Rcode13 level13 in13 1k
xbuffer13 in13 vss vss vccd vccd sel13 sky130_fd_sc_hd__buf_2
Vcode12 level12 vss pwl(0 {vccd*(before==12)} {at} {vccd*(before==12)} {at+1e-9} {vccd*(after==12)})
Rcode12 level12 in12 1k
xbuffer12 in12 vss vss vccd vccd sel12 sky130_fd_sc_hd__buf_2
Vcode11 level11 vss pwl(0 {vccd*(before==11)} {at} {vccd*(before==11)} {at+1e-9} {vccd*(after==11)})
Rcode11 level11 in11 1k
xbuffer11 in11 vss vss vccd vccd sel11 sky130_fd_sc_hd__buf_2
Vcode10 level10 vss pwl(0 {vccd*(before==10)} {at} {vccd*(before==10)} {at+1e-9} {vccd*(after==10)})
Rcode10 level10 in10 1k
xbuffer10 in10 vss vss vccd vccd sel10 sky130_fd_sc_hd__buf_2
Vcode9 level9 vss pwl(0 {vccd*(before==9)} {at} {vccd*(before==9)} {at+1e-9} {vccd*(after==9)})
Rcode9 level9 in9 1k
xbuffer9 in9 vss vss vccd vccd sel9 sky130_fd_sc_hd__buf_2
Vcode8 level8 vss pwl(0 {vccd*(before==8)} {at} {vccd*(before==8)} {at+1e-9} {vccd*(after==8)})
Rcode8 level8 in8 1k
xbuffer8 in8 vss vss vccd vccd sel8 sky130_fd_sc_hd__buf_2
Vcode7 level7 vss pwl(0 {vccd*(before==7)} {at} {vccd*(before==7)} {at+1e-9} {vccd*(after==7)})
Rcode7 level7 in7 1k
xbuffer7 in7 vss vss vccd vccd sel7 sky130_fd_sc_hd__buf_2
Vcode6 level6 vss pwl(0 {vccd*(before==6)} {at} {vccd*(before==6)} {at+1e-9} {vccd*(after==6)})
Rcode6 level6 in6 1k
xbuffer6 in6 vss vss vccd vccd sel6 sky130_fd_sc_hd__buf_2
Vcode5 level5 vss pwl(0 {vccd*(before==5)} {at} {vccd*(before==5)} {at+1e-9} {vccd*(after==5)})
Rcode5 level5 in5 1k
xbuffer5 in5 vss vss vccd vccd sel5 sky130_fd_sc_hd__buf_2
Vcode4 level4 vss pwl(0 {vccd*(before==4)} {at} {vccd*(before==4)} {at+1e-9} {vccd*(after==4)})
Rcode4 level4 in4 1k
xbuffer4 in4 vss vss vccd vccd sel4 sky130_fd_sc_hd__buf_2
Vcode3 level3 vss pwl(0 {vccd*(before==3)} {at} {vccd*(before==3)} {at+1e-9} {vccd*(after==3)})
Rcode3 level3 in3 1k
xbuffer3 in3 vss vss vccd vccd sel3 sky130_fd_sc_hd__buf_2
Vcode2 level2 vss pwl(0 {vccd*(before==2)} {at} {vccd*(before==2)} {at+1e-9} {vccd*(after==2)})
Rcode2 level2 in2 1k
xbuffer2 in2 vss vss vccd vccd sel2 sky130_fd_sc_hd__buf_2
Vcode1 level1 vss pwl(0 {vccd*(before==1)} {at} {vccd*(before==1)} {at+1e-9} {vccd*(after==1)})
Rcode1 level1 in1 1k
xbuffer1 in1 vss vss vccd vccd sel1 sky130_fd_sc_hd__buf_2
Vcode0 level0 vss pwl(0 {vccd*(before==0)} {at} {vccd*(before==0)} {at+1e-9} {vccd*(after==0)})
Rcode0 level0 in0 1k
xbuffer0 in0 vss vss vccd vccd sel0 sky130_fd_sc_hd__buf_2
.ends code_step
