# Liberty reader: speed, memory, round trip (issue 6)

Measured on this machine (8 cores, shared with other jobs while measured), Python 3.11.7,
lark 1.3.1, lark-cython 0.0.17, liberty-parser 0.0.29 (the peer, `pip install -e '.[bench]'`).

## Parse of hd tt (`sky130_fd_sc_hd__tt_025C_1v80.lib`, 12.8 MB): `python3 bench/parse.py --runs 7`

Each parser runs in a fresh child process, alternating ours and the peer's, all in one
invocation. Time is the parse call (the text is already in memory). Memory is the peak
resident size less the size just before the parse. Figures are medians.

| reader | ours | liberty-parser | time ratio | memory ratio |
| --- | --- | --- | --- | --- |
| before (main at 6564f23, 3 runs) | 5.25 s, 50 MB | 7.26 s, 53 MB | 0.72x | 0.93x |
| one token per statement (3d3cc1c, 7 runs) | 1.64 s, 31 MB | 7.69 s, 53 MB | 0.21x (pairs: median 0.21x, 0.19-0.27x) | 0.58x |
| a table's rows as one string (7 runs) | 1.24 s, 23 MB | 6.46 s, 53 MB | **0.19x** (pairs: median 0.19x, 0.15-0.24x) | **0.44x** |

Goals: time <= 0.25x and memory <= 0.5x. Both are met on the medians of the last run:
0.19x (single back-to-back pairs 0.15-0.24x, the machine loaded, 3-5) and 0.44x. At
3d3cc1c memory was 0.58x (pairs then 0.19-0.27x, load 4-7); an earlier run, before the
left-recursive statement lists, gave 0.24x for time.

What moved time: most statements are read as one token each, using the grammar's own atoms
(`WHOLE_SIMPLE_ATTRIBUTE`, `WHOLE_COMPLEX_ATTRIBUTE`, `GROUP_HEAD`). A group of
attributes only (a table, a pg_pin) is one `LEAF_GROUP` token, whose values/index_N
numbers the lexer checks in its one pass. The regexes use atomic groups and possessive
repeats, so a statement that is not of the kind tried fails at once. hd tt goes from
562,559 tokens to 54,669. A group's statements are collected by left recursion into one
list, without lark's helper tree per statement. lark-cython runs the same grammar about 15 % faster than plain
lark: 1.30-1.44 s against 1.60-1.64 s, two runs each in one process.
What moved memory: numbers without a per-instance dict, names interned, and equal atoms
and argument strings of one file sharing one object (index rows, related pins,
`negative_unate` repeat thousands of times): down to 31 MB. Then a table's rows: the
59,700 values rows of hd tt took 11.4 MB as one Python string each, of which 5.7 MB was
their text and the rest one object per row. The reader now keeps the quoted rows of each
values(...) and index_N(...) as one string, joined by `"` (`ComplexAttribute.rows_text`;
equal ones shared): 31 MB to 23 MB, with the time ratio held (0.19x; not the same run
as 3d3cc1c's 0.21x, so the load differed).
`ComplexAttribute.values` splits them into `Quoted` rows on first use and keeps the list,
so edits in place hold; the writer, `Table.values`/`index_N`, `copy` and the semantic
comparison read the one string without splitting it. The written text is byte-identical
to 3d3cc1c's on all 27 kit files (hashes of `write_text` compared). What is left (sizes of
the objects after the parse): the tables' text (6.2 MB in 10,902 strings), the tree's nodes
and lists (about 10 MB) and the line numbers of 41,658 simple attributes (1.2 MB).

## Round trip and OpenSTA (`tests/test_liberty_kits.py`, in CI)

All 27 standard-cell Liberty files on this machine parse and round-trip tree-equal,
leading comment blocks included: hd 18 (with the two ccsnoise files of 67.9 and 71.3 MB),
hdll 3 (`.lib.gz`, read through gzip in place) and sg13g2_stdcell 6 (whose 17-line licence
header is now written back). The test file takes 2.5-3 minutes on 1 core with lark-cython.
OpenSTA `report_checks -path_delay min_max -digits 6` on `tests/cases/liberty_flop_chain.v`
(two dfxtp_1, nand2_1, xor2_1, inv_1, mapped by Yosys) is identical before and after a
round trip on hd tt and on the two ccsnoise twins.

## Bad input (`tests/test_liberty_fuzz.py`)

1,200 inputs mutated from `tests/cases/liberty_small.lib` and `liberty_flop.lib` (seed 6):
deleted or duplicated braces, quotes and punctuation, truncation, garbage bytes,
nesting to 3,000, tokens of 200,000 characters. A direct parse of the same inputs
refused 977 and read 223. There were
0 tracebacks and 0 partial or temporary files. Every refusal was one
`file:line:col: message` line with exit 2.
