// Failure bookkeeping shared by the logic testbench and the reset test

int    failures = 0;
int    checks = 0;
string failed[$];

task automatic check(input string name, input bit ok, input string detail);
    checks++;
    if (ok) return;
    foreach (failed[i]) if (failed[i] == name) return;
    failed.push_back(name);
    failures++;
    $display("FAIL %s: %s", name, detail);
endtask
