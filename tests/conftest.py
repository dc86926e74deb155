import os
import tempfile

# The kit's PCell library writes each device module to the temporary folder under a fixed name and
# deletes it once loaded, so pytest-xdist workers that load it at the same moment each take a folder
# of their own. The name stays short, because Yosys's abc hangs on a long TMPDIR.
worker = os.environ.get("PYTEST_XDIST_WORKER")
if worker:
    folder = os.path.join(tempfile.gettempdir(), f"amble_{worker}_{os.getpid()}")
    os.makedirs(folder, exist_ok=True)
    os.environ["TMPDIR"] = folder
    tempfile.tempdir = folder
