"""Bootstrap that runs ONE untrusted klayout.db submission script (never imported by Olkeep).

    python -I runner.py <script> <folder> <audit-file>

Started by sandbox.run_script in a subprocess that already has its rlimits set and its
cwd in <folder>. Before the script runs, an audit hook is installed: any write, rename,
delete, chmod or link outside <folder>, any new process and any network connection is
refused (PermissionError inside the script) and recorded, one JSON line each, in
<audit-file> (opened before the hook, the only file outside <folder> this process writes).
klayout's Layout.write, which writes from C++ and is not audited by Python, is wrapped the
same way. This is a guard against accidents and casual misuse, not a security boundary:
a hostile script with ctypes could get past it, which is why the grader also bounds time,
memory and file size with rlimits and reads the produced GDS with limits.
"""
import json
import os
import sys


def main():
    script, folder, audit_path = sys.argv[1], os.path.realpath(sys.argv[2]), sys.argv[3]
    audit = open(audit_path, "a", buffering=1)
    import klayout.db as kdb      # imported before the hook: its own loading is not the script's

    def inside(p):
        try:
            p = os.fsdecode(p) if not isinstance(p, int) else None
        except Exception:
            return False
        if p is None:              # an fd: the open that made it was audited
            return True
        full = os.path.realpath(os.path.join(folder, p))
        return full == folder or full.startswith(folder + os.sep)

    def refuse(what, detail):
        audit.write(json.dumps({"event": what, "detail": str(detail)[:300]}) + "\n")
        raise PermissionError(f"olkeep sandbox: {what} refused: {detail}")

    write_flags = os.O_WRONLY | os.O_RDWR | os.O_APPEND | os.O_CREAT | os.O_TRUNC
    path_events = {"os.remove", "os.rmdir", "os.mkdir", "os.chmod", "os.chown", "os.truncate",
                   "os.utime", "os.chflags", "os.lchflags", "os.setxattr", "os.removexattr",
                   "shutil.rmtree", "shutil.copyfile", "shutil.copymode", "shutil.copystat",
                   "shutil.move"}
    two_path = {"os.rename", "os.replace", "os.link", "os.symlink"}
    forbidden = {"subprocess.Popen", "os.system", "os.exec", "os.posix_spawn", "os.spawn",
                 "os.fork", "os.forkpty", "os.kill", "os.killpg", "pty.spawn",
                 "socket.connect", "socket.bind", "socket.sendto", "ctypes.dlopen",
                 "ctypes.dlsym", "os.startfile", "sys.addaudithook"}

    def hook(event, args):
        if event == "open":
            path, mode, flags = (list(args) + [None, None, None])[:3]
            writing = (isinstance(mode, str) and any(c in mode for c in "wax+")) or \
                      (isinstance(flags, int) and flags & write_flags)
            if writing and path is not None and not inside(path):
                refuse("write outside the folder", path)
        elif event in path_events:
            if args and not inside(args[0]):
                refuse(f"{event} outside the folder", args[0])
        elif event in two_path:
            for a in args[:2]:
                if a is not None and not inside(a):
                    refuse(f"{event} outside the folder", a)
        elif event in forbidden:
            refuse(event, args[0] if args else "")

    real_write = kdb.Layout.write

    def guarded_write(self, *a, **k):
        target = a[0] if a else k.get("filename")
        if isinstance(target, (str, bytes, os.PathLike)) and not inside(target):
            refuse("write outside the folder", target)
        return real_write(self, *a, **k)

    kdb.Layout.write = guarded_write
    sys.addaudithook(hook)
    sys.argv = [script, os.path.join(folder, "out.gds")]
    src = open(script).read()
    code = compile(src, os.path.basename(script), "exec")
    exec(code, {"__name__": "__main__", "__file__": os.path.basename(script)})


if __name__ == "__main__":
    main()
