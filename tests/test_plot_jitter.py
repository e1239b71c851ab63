import pathlib
import sys
import tempfile
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import plot_jitter  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


class Shares(unittest.TestCase):
    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = pathlib.Path(folder.name) / "command.log"
        path.write_text(text)
        return path

    def test_known_log(self):
        shares, total = plot_jitter.read_shares(CASES / "jitter_shares.log")
        self.assertEqual(total, 3.3763)
        self.assertEqual(shares["line_bias"], 3.0535)
        self.assertEqual(shares["pump"], 0.7768)
        self.assertEqual(shares["ktc"], 0.3274)
        self.assertEqual(len(shares), 6)

    def test_doubled_source_fails(self):
        text = (CASES / "jitter_shares.log").read_text().replace("rj_line_bias_ps = 3.0535", "rj_line_bias_ps = 6.1070")
        with self.assertRaises(ValueError):
            plot_jitter.read_shares(self.write(text))

    def test_missing_source_fails(self):
        text = (CASES / "jitter_shares.log").read_text().replace("rj_pump_ps = 0.7768\n", "")
        with self.assertRaises(ValueError):
            plot_jitter.read_shares(self.write(text))

    def test_garbled_value_fails(self):
        text = (CASES / "jitter_shares.log").read_text().replace("rj_bias_ps = 0.0873", "rj_bias_ps = nan")
        with self.assertRaises(ValueError):
            plot_jitter.read_shares(self.write(text))

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            plot_jitter.read_shares(CASES / "no_such_log.log")


class PhaseNoise(unittest.TestCase):
    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = pathlib.Path(folder.name) / "table.txt"
        path.write_text(text)
        return path

    def test_known_table(self):
        noise = plot_jitter.read_phase_noise(CASES / "jitter_phase_noise.txt")
        self.assertEqual(noise["offset_hz"], [1e4, 1e8])
        self.assertEqual(noise["pump"], [-121.16, -140.93])
        self.assertEqual(noise["total"], [-120.44, -124.01])

    def test_short_row_fails(self):
        text = (CASES / "jitter_phase_noise.txt").read_text() + "2.0e8 -127.0 -146.0\n"
        with self.assertRaises(ValueError):
            plot_jitter.read_phase_noise(self.write(text))

    def test_garbled_row_fails(self):
        text = (CASES / "jitter_phase_noise.txt").read_text().replace("-155.01", "x155.01")
        with self.assertRaises(ValueError):
            plot_jitter.read_phase_noise(self.write(text))

    def test_no_header_fails(self):
        lines = (CASES / "jitter_phase_noise.txt").read_text().splitlines()
        with self.assertRaises(ValueError):
            plot_jitter.read_phase_noise(self.write("\n".join(lines[:1] + lines[2:]) + "\n"))


if __name__ == "__main__":
    unittest.main()
