magic
tech sky130A
magscale 1 2
<< psubdiff >>
rect 0 25400 11270 25424
rect 0 24 24 25400
rect 58 25342 11212 25366
rect 58 82 82 25342
rect 11188 82 11212 25342
rect 58 58 11212 82
rect 11246 24 11270 25400
rect 0 0 11270 24
<< psubdiffcont >>
rect 24 25366 11246 25400
rect 24 58 58 25366
rect 11212 58 11246 25366
rect 24 24 11246 58
<< locali >>
rect 0 25400 11270 25424
rect 0 24 24 25400
rect 58 25342 11212 25366
rect 58 82 82 25342
rect 11188 82 11212 25342
rect 58 58 11212 82
rect 11246 24 11270 25400
rect 0 0 11270 24
<< viali >>
rect 24 25366 11246 25400
rect 24 58 58 25366
rect 11212 58 11246 25366
rect 24 24 11246 58
<< metal1 >>
rect 0 25400 11270 25424
rect 0 24 24 25400
rect 58 25342 11212 25366
rect 58 25122 82 25342
rect 4451 25182 5307 25282
rect 58 24701 474 25122
rect 590 24701 1230 25122
rect 1346 24701 1986 25122
rect 2102 24701 2742 25122
rect 2858 24701 3498 25122
rect 3614 24701 4254 25122
rect 4451 24701 4551 25182
rect 5207 24701 5307 25182
rect 5882 24701 6522 25122
rect 6638 24701 7278 25122
rect 7394 24701 8034 25122
rect 8150 24701 8790 25122
rect 8906 24701 9546 25122
rect 9662 24701 10302 25122
rect 10499 24701 10599 25342
rect 11188 25122 11212 25342
rect 10796 24701 11212 25122
rect 58 723 82 24701
rect 11188 723 11212 24701
rect 58 302 474 723
rect 968 302 1608 723
rect 1724 302 2364 723
rect 2480 302 3120 723
rect 3236 302 3876 723
rect 3992 302 4632 723
rect 58 82 82 302
rect 5207 242 5307 723
rect 5963 242 6063 723
rect 6260 302 6900 723
rect 7016 302 7656 723
rect 7772 302 8412 723
rect 8528 302 9168 723
rect 9284 302 9924 723
rect 10040 302 10680 723
rect 10796 302 11212 723
rect 5207 142 6063 242
rect 11188 82 11212 302
rect 58 58 11212 82
rect 11246 24 11270 25400
rect 0 0 11270 24
<< via1 >>
rect 4819 24852 4939 24972
rect 5575 24852 5695 24972
rect 661 452 781 572
rect 4819 452 4939 572
rect 5575 452 5695 572
<< metal2 >>
rect 4807 24972 4951 24984
rect 5563 24972 5707 24984
rect 4807 24852 4819 24972
rect 4939 24852 5575 24972
rect 5695 24852 5707 24972
rect 4807 24840 4951 24852
rect 5563 24840 5707 24852
rect 649 572 793 584
rect 649 452 661 572
rect 781 452 793 572
rect 649 440 793 452
rect 4807 572 4951 584
rect 4807 452 4819 572
rect 4939 452 4951 572
rect 4807 440 4951 452
rect 5563 572 5707 584
rect 5563 452 5575 572
rect 5695 452 5707 572
rect 5563 440 5707 452
rect 661 0 781 440
rect 4819 0 4939 440
rect 5575 0 5695 440
use ref_segment  D1
transform 1 0 343 0 1 12712
box -141 -12416 141 12416
use ref_segment  D29
transform 1 0 10927 0 1 12712
box -141 -12416 141 12416
use ref_segment  R1_0
transform 1 0 4879 0 1 12712
box -141 -12416 141 12416
use ref_segment  R1_1
transform 1 0 5635 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_0
transform 1 0 721 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_1
transform 1 0 1099 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_2
transform 1 0 1477 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_3
transform 1 0 1855 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_4
transform 1 0 2233 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_5
transform 1 0 2611 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_6
transform 1 0 2989 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_7
transform 1 0 3367 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_8
transform 1 0 3745 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_9
transform 1 0 4123 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_10
transform 1 0 4501 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_11
transform 1 0 5257 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_12
transform 1 0 6013 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_13
transform 1 0 6391 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_14
transform 1 0 6769 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_15
transform 1 0 7147 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_16
transform 1 0 7525 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_17
transform 1 0 7903 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_18
transform 1 0 8281 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_19
transform 1 0 8659 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_20
transform 1 0 9037 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_21
transform 1 0 9415 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_22
transform 1 0 9793 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_23
transform 1 0 10171 0 1 12712
box -141 -12416 141 12416
use ref_segment  R2_24
transform 1 0 10549 0 1 12712
box -141 -12416 141 12416
<< labels >>
flabel metal2 4839 0 4919 80 0 FreeSans 160 0 0 0 b
port 1 nsew
flabel metal2 5595 0 5675 80 0 FreeSans 160 0 0 0 e8
port 2 nsew
flabel metal2 681 0 761 80 0 FreeSans 160 0 0 0 c
port 3 nsew
flabel metal1 303 0 383 82 0 FreeSans 160 0 0 0 vss
port 4 nsew
<< properties >>
string generator mag/ref_resistors.tcl
<< end >>
