* ----------------------------------------------------------------
* duira_ccii.sp  CCII+ with class-AB Z mirrors
* ----------------------------------------------------------------

.subckt duira_ccii VDD VSS Y X XS Z VBN VBP VCN VCP EN

xfol   VDD VSS Y X XS gp gn vcpo vcno VBN VBP VCN VCP EN duira_follower
xzm    VDD VSS Z gp gn vcpo vcno duira_zmirror

.ends
