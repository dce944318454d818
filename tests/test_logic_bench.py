import os
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent


def copy(tmp_path):
    """The files that the logic bench reads, in a folder of their own."""
    for folder in ("rtl", "model", "benches/logic"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    return tmp_path


def bench(tree):
    env = dict(os.environ, SIGNOFF_DIR=str(tree / "out"))
    return subprocess.run(["bash", str(tree / "benches" / "logic" / "run.sh")], capture_output=True,
                          text=True, env=env)


def test_clean_sequencer_passes(tmp_path):
    done = bench(copy(tmp_path))
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert "failures = 0" in lines and "unknown_outputs = 0" in lines


def test_compile_failure_fails(tmp_path):
    tree = copy(tmp_path)
    source = tree / "rtl" / "tcam_seq.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    assert bench(tree).returncode != 0


def test_simulation_failure_fails(tmp_path):
    tree = copy(tmp_path)
    source = tree / "benches" / "logic" / "tb_tcam_seq.sv"
    text = source.read_text()
    assert text.count("    write_words;\n") == 1
    source.write_text(text.replace("    write_words;\n", "    write_words;\n    $fatal(1, \"stopped\");\n", 1))
    assert bench(tree).returncode != 0


def test_bench_without_figures_fails(tmp_path):
    tree = copy(tmp_path)
    source = tree / "benches" / "logic" / "tb_tcam_seq.sv"
    text = source.read_text()
    assert '$display("unknown_outputs = %0d", unknown_outputs);' in text
    source.write_text(text.replace('$display("unknown_outputs = %0d", unknown_outputs);', ""))
    done = bench(tree)
    assert done.returncode != 0 and "no unknown_outputs" in done.stdout


def test_missing_kit_fails(tmp_path):
    tree = copy(tmp_path)
    env = dict(os.environ, SIGNOFF_DIR=str(tree / "out"), PDK_ROOT=str(tmp_path / "nokit"))
    done = subprocess.run(["bash", str(tree / "benches" / "logic" / "run.sh")], capture_output=True,
                          text=True, env=env)
    assert done.returncode != 0
