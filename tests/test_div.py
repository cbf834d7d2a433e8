"""Tests of bench div's own measurements (bench/div.py): crossings, period counting against
the word p_latch loaded, the write delays, the amplitude at cell 1's gates and the CML swings,
the sequences' coverage and the ring's timed frequency.
Run: python3 -m unittest discover -s tests -p 'test_*.py'"""
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import div  # noqa: E402
import spicelib as sl  # noqa: E402

VDD = 1.2


def synth(words, f_in=3.0e9, counted=None, off=0, amp=0.4, done=True, t_reset=2e-9,
          pts=40, o1=0.9, o2=1.2):
    """A wrdata file as the deck writes it: DIV rises every counted[k] input periods, P_IN
    takes word k + 1 d after the DIV edge that loads word k (d cycling from `off`), the select
    lines say which delay, DONE rises after the last word's period; cell 1's and cell 2's
    outputs swing o1 and o2 differential peak-to-peak at half and a quarter of f_in.
    Returns (dir, tag)."""
    counted = counted or words
    per = 1 / f_in
    # DIV edges: the first at t_reset + 1 period; the period from edge k holds the word
    # loaded there, word k
    edges = [t_reset + per]
    for n in counted:
        edges.append(edges[-1] + n * per)
    t_end = edges[-1] + 3 * per
    t = np.arange(0, t_end, per / pts)
    ck = amp / 2 * np.sin(2 * np.pi * f_in * t + 0.3)
    ckp, ckn = 0.9 + ck / 2, 0.9 - ck / 2
    div_v = np.zeros_like(t)
    for e in edges:
        div_v[(t >= e) & (t < e + 4 * per)] = VDD
    # P_IN: word 0 until the first DIV edge + d(1); word k from edge k-1 + d(k)
    pins = np.zeros((4, len(t)))
    sel = np.zeros((4, len(t)))
    cur = words[0] - 16
    for b in range(4):
        pins[b] = VDD * ((cur >> (3 - b)) & 1)
    for k in range(1, len(words)):
        j = (k + off) % 4
        d = div.DELAYS_NS[j] * 1e-9
        t0 = edges[k - 1]
        w = words[k] - 16
        for b in range(4):
            pins[b][t >= t0 + d] = VDD * ((w >> (3 - b)) & 1)
        sel[:, t >= t0 + 30e-12] = 0
        sel[j, t >= t0 + 30e-12] = 1
    done_v = np.zeros_like(t)
    if done:
        done_v[t >= edges[len(words)] + 30e-12] = 1
    idd = np.full_like(t, -4e-3)
    s1 = o1 / 2 * np.sign(np.sin(np.pi * f_in * t + 0.1))
    s2 = o2 / 2 * np.sign(np.sin(np.pi / 2 * f_in * t + 0.1))
    swings = [0.9 + s1 / 2, 0.9 - s1 / 2, 0.9 + s2 / 2, 0.9 - s2 / 2]
    cols = [div_v, ckp, ckn, *pins, idd, *sel, *swings, done_v]
    d = tempfile.mkdtemp()
    a = np.empty((len(t), 2 * len(cols)))
    for i, c in enumerate(cols):
        a[:, 2 * i] = t
        a[:, 2 * i + 1] = c
    np.savetxt(Path(d) / "x.dat", a)
    return d, "x"


class Crossings(unittest.TestCase):
    def test_rising_and_falling(self):
        t = np.linspace(0, 1e-9, 1001)
        v = np.sin(2 * np.pi * 3e9 * t)
        r = div.crossings(t, v, 0.0, True)
        f = div.crossings(t, v, 0.0, False)
        self.assertAlmostEqual(r[0] * 3e9, 1.0, places=4)        # not 0.5: the rising one
        self.assertAlmostEqual(f[0] * 3e9, 0.5, places=4)

    def test_last_change(self):
        t = np.linspace(0, 1e-9, 101)
        a = np.where(t > 0.3e-9, 1.2, 0.0)
        b = np.where(t > 0.6e-9, 0.0, 1.2)
        self.assertAlmostEqual(div.last_change(t, [a, b], 0.6, 0, 1e-9) * 1e9, 0.6, places=2)
        self.assertAlmostEqual(div.last_change(t, [b, a], 0.6, 0, 1e-9) * 1e9, 0.6, places=2)
        self.assertIsNone(div.last_change(t, [np.zeros(101)], 0.6, 0, 1e-9))


class Check(unittest.TestCase):
    words = [16, 27, 30, 31, 28, 16, 29, 27]

    def test_right_counts_no_error(self):
        d, tag = synth(self.words)
        r = div.check(d, tag, VDD, 1e-9, self.words)
        self.assertEqual(r["errors"], 0)
        self.assertEqual(r["periods"], len(self.words) - div.SKIP)
        self.assertAlmostEqual(r["f_in"] / 3.0e9, 1.0, places=3)
        self.assertAlmostEqual(r["ck_pp"], 0.4, places=2)
        self.assertAlmostEqual(r["p_mw"], 4.8, places=3)
        self.assertEqual(r["seen"], set(div.pairs(self.words)))

    def test_one_period_long_is_one_error(self):
        counted = list(self.words)
        counted[4] += 1                 # word 28 counted 29
        d, tag = synth(self.words, counted=counted)
        self.assertEqual(div.check(d, tag, VDD, 1e-9, self.words)["errors"], 1)

    def test_one_period_short_is_one_error(self):
        counted = list(self.words)
        counted[6] -= 1
        d, tag = synth(self.words, counted=counted)
        self.assertEqual(div.check(d, tag, VDD, 1e-9, self.words)["errors"], 1)

    def test_delays_follow_the_select(self):
        d, tag = synth(self.words, off=2)
        r = div.check(d, tag, VDD, 1e-9, self.words)
        self.assertEqual(r["errors"], 0)
        self.assertAlmostEqual(r["d_min"], 0.2, delta=0.02)   # the synthetic step is 8 ps
        self.assertAlmostEqual(r["d_max"], 3.0, delta=0.02)

    def test_amplitude_is_the_least_period(self):
        d, tag = synth(self.words, amp=0.3)
        self.assertAlmostEqual(div.check(d, tag, VDD, 1e-9, self.words)["ck_pp"], 0.3,
                               places=2)

    def test_swings_are_the_least_period(self):
        d, tag = synth(self.words, o1=0.7, o2=1.1)
        r = div.check(d, tag, VDD, 1e-9, self.words)
        self.assertAlmostEqual(r["o1_pp"], 0.7, places=3)
        self.assertAlmostEqual(r["o2_pp"], 1.1, places=3)

    def test_no_done_raises(self):
        d, tag = synth(self.words, done=False)
        with self.assertRaises(sl.BenchError):
            div.check(d, tag, VDD, 1e-9, self.words)

    def test_wrong_sequence_raises(self):
        d, tag = synth(self.words)
        other = [16, 27, 31, 30, 28, 16, 29, 27]
        with self.assertRaises(sl.BenchError):
            div.check(d, tag, VDD, 1e-9, other)

    def test_garbled_file_raises(self):
        d = tempfile.mkdtemp()
        (Path(d) / "x.dat").write_text("0 1\n")
        with self.assertRaises(sl.BenchError):
            div.check(d, "x", VDD, 1e-9, self.words)


class Sequences(unittest.TestCase):
    def test_both_drives_cover_every_pair_once(self):
        a, b = div.sequences()
        self.assertEqual(len(a), div.WORDS)
        pa, pb = div.pairs(a), div.pairs(b)
        self.assertEqual(len(pa) + len(pb), 12)
        self.assertEqual(set(pa) | set(pb), {(x, r) for x in (0, 1) for r in div.RATIOS})
        for w in (a, b):
            self.assertEqual(sorted(w[2:]), sorted(div.RATIOS))
            self.assertTrue(all(x != y for x, y in zip(w, w[1:])))

    def test_seeded(self):
        self.assertEqual(div.sequences(), div.sequences())

    def test_p0(self):
        self.assertEqual([div.p0(w) for w in (16, 27, 28, 29, 30, 31)], [0, 1, 0, 1, 0, 1])

    def test_combined_delays_and_pairs(self):
        a, b = div.sequences()
        per_a = {0.2: 1, 1.0: 1, 2.0: 2, 3.0: 2}
        per_b = {0.2: 2, 1.0: 2, 2.0: 1, 3.0: 1}
        res = {"a": dict(seen=set(div.pairs(a)), per_delay=per_a),
               "b": dict(seen=set(div.pairs(b)), per_delay=per_b)}
        self.assertEqual(div.combined(res), {0.2: 3, 1.0: 3, 2.0: 3, 3.0: 3})
        res["b"]["per_delay"] = {0.2: 2, 1.0: 1, 2.0: 1, 3.0: 1}
        with self.assertRaises(sl.BenchError):
            div.combined(res)
        res["b"] = dict(seen=set(), per_delay=per_b)
        with self.assertRaises(sl.BenchError):
            div.combined(res)

    def test_select_offset(self):
        d = tempfile.mkdtemp()
        div.select_table(d, "s", 4, off=2)
        first = (Path(d) / "s").read_text().splitlines()[0].split()
        self.assertEqual(first[1:5], ["0s", "0s", "1s", "0s"])   # state 0 enables copy 2


class RingFreq(unittest.TestCase):
    def test_reads(self):
        self.assertAlmostEqual(div.ring_freq("x\nfr = 3.8797e+09\n"), 3.8797e9)

    def test_missing_or_absurd_raises(self):
        with self.assertRaises(sl.BenchError):
            div.ring_freq("no frequency\n")
        with self.assertRaises(sl.BenchError):
            div.ring_freq("fr = 3.8797e+06\n")


if __name__ == "__main__":
    unittest.main()
