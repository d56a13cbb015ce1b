"""Function check of the block netlist in Icarus Verilog with the cells' Verilog models.

Vectors: every single-bit difference (both polarities), equal pairs, random pairs. A pair is
applied at a falling clk edge, registered at the next rising edge, evaluated by the domino
logic while clk is low, captured at the following rising edge: eq/ne read two falling edges
after the pair was applied must be (a == b, a != b), and done must be 1.
"""
import random
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from .design import BITS, TOP


def vectors(n_random=64, seed=1):
    rnd = random.Random(seed)
    v = []
    for bit in range(BITS):
        for base in (0x00, 0xFF, 0xA5):
            v.append((base, base ^ (1 << bit)))
            v.append((base ^ (1 << bit), base))
    v += [(x, x) for x in (0x00, 0xFF, 0x5A, 0xA5, 0x81, 0x7E)]
    for _ in range(n_random):
        a = rnd.randrange(256)
        v.append((a, a if rnd.random() < 0.5 else rnd.randrange(256)))
    return v


def testbench(vecs, top=TOP):
    rows = "\n".join(f"    va[{k}] = 8'h{a:02x}; vb[{k}] = 8'h{b:02x};" for k, (a, b) in enumerate(vecs))
    n = len(vecs)
    return f"""`timescale 1ns/10ps
module tb;
  reg clk = 0; reg [7:0] a = 0, b = 0;
  wire eq, ne, done;
  reg [7:0] va [0:{n + 1}]; reg [7:0] vb [0:{n + 1}];
  integer k, bad = 0, good = 0;
  {top} dut (.clk(clk), .a(a), .b(b), .eq(eq), .ne(ne), .done(done));
  always #5 clk = ~clk;
  initial begin
{rows}
    va[{n}] = 0; vb[{n}] = 0; va[{n + 1}] = 0; vb[{n + 1}] = 0;
    for (k = 0; k < {n + 2}; k = k + 1) begin
      @(negedge clk);
      if (k >= 2) begin
        if (eq !== (va[k-2] == vb[k-2]) || ne !== (va[k-2] != vb[k-2]) || done !== 1'b1) begin
          bad = bad + 1;
          $display("MISMATCH a=%h b=%h eq=%b ne=%b done=%b", va[k-2], vb[k-2], eq, ne, done);
        end else good = good + 1;
      end
      a = va[k]; b = vb[k];
    end
    $display("RESULT good=%0d bad=%0d", good, bad);
    $finish;
  end
endmodule
"""


@dataclass
class SimResult:
    good: int
    bad: int
    log: str
    seconds: float

    @property
    def ok(self):
        return self.bad == 0 and self.good > 0


def run(netlist, models, work, vecs=None):
    """Compile netlist + models + testbench with iverilog, run vvp, count mismatches."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise RuntimeError(f"{tool} not on PATH")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    tb = work / "tb.v"
    tb.write_text(testbench(vecs or vectors()))
    t = time.time()
    exe = work / "tb.vvp"
    # -gspecify: the models' path delays apply (the lab cells' come from their Liberty)
    c = subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(exe), str(tb), str(netlist),
                        *map(str, models)], capture_output=True, text=True)
    if c.returncode:
        return SimResult(0, 1, c.stdout + c.stderr, time.time() - t)
    r = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, cwd=work)
    log = r.stdout + r.stderr
    (work / "sim.log").write_text(log)
    for line in log.splitlines():
        if line.startswith("RESULT"):
            kv = dict(x.split("=") for x in line.split()[1:])
            return SimResult(int(kv["good"]), int(kv["bad"]), log, time.time() - t)
    return SimResult(0, 1, log, time.time() - t)
