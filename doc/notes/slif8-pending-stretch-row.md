# A pending row under a row with no limit

The whole `.ci/run` of commit 632831c ended with SIGNOFF FAIL for slif8 and exit 1, although every row that failed stood in signoff/pending but one.

Cause: signoff/pending held a row for frontend8_bandwidth, a row with no limit (stretch, printed only). With its bench not built, signoff writes that row as a note ("not measured"), not as a failure, and a pending row under which nothing fails is itself a failure.

Fix: the pending row was removed; the row stays in signoff/slif8.toml and is printed as not measured until frontend8_ac is built. The CI run of commit ac92d06 then ended with SIGNOFF OPEN for slif8 and exit 0.
