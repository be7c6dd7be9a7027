# A beat passed for settled tracking

With the plant 6 % fast at fref = 195 MHz (cocotb case cal_fail_fast_195, logic bench, model
plant at tt), no band reaches 16 x fref. The search ends at band 7, whose tank runs about
100 MHz above the target at vmid. ctrl left TRACK after 0.35 us, went through INJECT into FTL
with vctl still near vmid, and reached CAL_FAIL only through the FTL time-out, 15.73 us after
release and with the cause "time-out" instead of "band range". inj_en was high for 10 us of
that.

## Cause

A bang-bang detector that samples div16 with refd gives, under a beat, runs of equal decisions
as the phase slips through the reference period. At 100 MHz D is about 156 ps a reference
cycle, so the runs are 16 decisions long, and a window of 16 pairs (32 decisions) held 16 ones
and two changes, which met the balance rule of TRACK. The same beat also pumps up and down in
turn, so vctl did not move toward the compliance end where REFINE would have seen it.

## Fix

In TRACK a balanced window now needs at least four pairs that show a change. The bang-bang
limit cycle of settled tracking changes far more often, while beats of the size that the band
search can leave change two or three times a window. The case now ends with vctl at the low
compliance end, REFINE asks for a band above 7, and CAL_FAIL comes 6.61 us after release with
the cause "band range". The case with the plant 6 % slow at 205 MHz ends at 4.62 us, also by
band range.

## Runs

Logic bench (`python3 benches/logic.py`), model plant. No transistor run was made.
