# MMD and retime: design notes

## Chain
```
ckv ─► cell1 ─q1─► cell2 ─q2─► cell3 ─q3─► cell4 (extension)
  ▲      ▲ m2=ckdiv  ▲ m3      ▲ m4 ◄─ held at m4 = 1 while p4 = 0
  │      p0          p1        p2        p3, ~p4
  └ retime (TSPC on ckv) ◄─ ckdiv ─► p register (5 TSPC flops on ckdiv's rise)
```
Each cell is two TSPC flops clocked by its input: A keeps the output state q, B keeps the mod state m.

| flop | next state |
|---|---|
| A (q) | ~(q \| m·p) |
| B (m) | q · mod_in (cell 4: q \| ~p4) |
| A, cell 4 | ~(q \| m·p3) · p4 |

Period = 2^n + Σ p_i·2^i (n = 4 with p4 = 1, n = 3 with p4 = 0): N = p for 8–31.
With p4 = 0 cell 4 is loaded with (q = 0, m = 1) on every clock, so cell 3 sees mod-in high and is the
last cell; when p4 rises, cell 4 starts from the state it has in the active cycle of a 4-cell pass, so the
first 4-cell period is already right (15 → 16 needs no settling period).

## Output and p timing
- ckdiv = m2: high for one cell-1 cycle, 2 ckv periods (3 when p0 = 1).
- The swallow decisions of one pass (cell 1, 2, 3, 4 in that order) all fall after m2's rising edge and
  before the next one, so p registered on ckdiv's rise sets the length of the period that edge starts.
- Critical path: ckv → q1 → m2 → p register → cell 1's flop A before the ckv edge 2 periods after m2's
  clock edge.

## Problems met
| symptom | cause | fix |
|---|---|---|
