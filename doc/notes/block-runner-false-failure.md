# Block runner flagged good runs

`outdrift/run_block.py` first treated any output containing "rror" as an ngspice failure, so a
figure named `duty_error_ps` failed every receiver run. It now looks for the word "error" alone.
