# Duty bench read the start-up transient

The first duty bench ran 10 ns and measured the last 12 carrier periods. The buffer's self-bias and the quiet rail take 15 to 25 ns to settle after the LO starts (the quiet-rail filter alone is 13 ns), so the bench read 48% at ss_cold while the settled duty in the main bench was 39%. The bench now runs 24 ns and measures 24 periods from 14 ns.
